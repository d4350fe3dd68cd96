# ----------------------------------------------------------------------------
# datasheet.py
# Characteristics table of the datasheet from a sign-off run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results_table

BEGIN = ".. characteristics begin: written by model/datasheet.py"
END   = ".. characteristics end"


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def list_table(header, lines):
    """reStructuredText list-table of equal-length rows."""
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        if len(line) != len(header):
            raise ValueError(f"table line {line} has {len(line)} cells, not {len(header)}")
        text.append("   * - " + (line[0] or " "))
        text += [f"     - {cell or ' '}" for cell in line[1:]]
    return "\n".join(text)


def characteristics(run_dir, run_name, config):
    verdict, records = results_table.collect(run_dir, config)
    intro = (f"The table below was written by model/datasheet.py from {run_name}, whose verdict was "
             f"SIGNOFF {verdict}. Each row is judged at tt (1.5 V, 27 C), ss_cold (ss, 1.2 V, 0 C, "
             "high resistors and capacitors) and ff_hot (ff, 1.8 V, 70 C, low resistors and "
             "capacitors) unless it shows one corner. Where a row has several runs at a corner "
             "(ramps, supplies, mismatch samples) the range is given, and a dash means no value. "
             "The source column says whether a figure comes from the model, the schematic, the "
             "extracted layout, the RTL or the routed layout. A pending row is not met yet and is "
             "listed in section 7.")
    header = ["Row", "Condition", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "Source", "State"]
    lines = [[record["name"], record["about"], record["limit"], record["unit"], *record["figures"],
              record["source"], record["state"]] for record in records]
    return intro + "\n\n" + list_table(header, lines)


def main(argv):
    if len(argv) != 5:
        print("usage: datasheet.py RUN_DIR RUN_NAME CONFIG DATASHEET", file=sys.stderr)
        return 2
    run_dir, run_name, config, datasheet = Path(argv[1]), argv[2], Path(argv[3]), Path(argv[4])
    if not run_name.strip():
        raise ValueError("the run must be named")
    results_table.replace_between(datasheet, BEGIN, END, characteristics(run_dir, run_name, config))
    print(f"wrote the characteristics of {run_dir} into {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
