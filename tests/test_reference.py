# ----------------------------------------------------------------------------
# test_reference.py
# Known-answer tests of the VREF model and its bench
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import reference as ref

bench_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(bench)

CASES = Path(__file__).resolve().parent / "cases"

R1_OHM     = 10.57e6
R0_OHM     = 0.8675e6
R2_OHM     = 4.98e6
R_FILTER   = 1.5e6
SATURATION = 1e-17


def ideal_pnp(celsius=27.0, saturation=SATURATION):
    v_eb = np.arange(0.30, 0.75, 1e-3)
    return ref.Pnp(v_eb, saturation * np.exp(v_eb / ref.thermal_voltage(celsius)))


def exact_vref(pnp, errors):
    """VREF from the loop's own equations, solved without linearising."""
    value = {name: errors.get(name, 0.0) for name in ref.ERRORS}
    ratio_b = (1 + value["source_b"]) / (1 + value["source_a"])
    ratio_ref = (1 + value["source_ref"]) / (1 + value["source_a"])

    def branch(i_e1):
        v_a = pnp.v_eb(i_e1) + value["v_eb1"]
        current = v_a / (R1_OHM * (1 + value["r1_a"])) + i_e1
        v_b = v_a - value["offset"]
        i_e2 = current * ratio_b - v_b / (R1_OHM * (1 + value["r1_b"]))
        return current, v_b, i_e2

    def residual(i_e1):
        _, v_b, i_e2 = branch(i_e1)
        return pnp.v_eb(i_e2 / ref.N_RATIO) + value["v_eb2"] + i_e2 * R0_OHM * (1 + value["r0"]) - v_b

    i_e = ref.ptat_fixed_point(pnp, R0_OHM)
    current, _, _ = branch(brentq(residual, 0.8 * i_e, 1.25 * i_e, xtol=1e-20, rtol=1e-14))
    return R2_OHM * (1 + value["r2"]) * current * ratio_ref


# ----------------------------------------------------------------------------
# Banba equations
# ----------------------------------------------------------------------------

def test_delta_veb_of_an_ideal_pnp_is_vt_ln8():
    pnp = ideal_pnp()
    for current in (20e-9, 60e-9, 200e-9):
        assert ref.delta_v_eb(pnp, current) == pytest.approx(ref.thermal_voltage(27) * np.log(8), rel=1e-4)


def test_ptat_term_is_vt_ln8_over_r0():
    core = ref.banba_core(ideal_pnp(), R1_OHM, R0_OHM, R2_OHM)
    vt_ln8 = ref.thermal_voltage(27) * np.log(8)
    assert core.i_e == pytest.approx(vt_ln8 / R0_OHM, rel=1e-4)
    assert core.ptat == pytest.approx(R2_OHM * vt_ln8 / R0_OHM, rel=1e-4)


def test_veb_slope_of_minus_2mv_per_kelvin_gives_the_ctat_term():
    celsius = np.array([0.0, 70.0])
    v_eb1 = 0.66 - 2e-3 * celsius
    ctat = R2_OHM * ref.ctat_current(v_eb1, R1_OHM)
    slope = (ctat[1] - ctat[0]) / 70
    assert slope == pytest.approx(-2e-3 * R2_OHM / R1_OHM, rel=1e-9)
    assert slope < 0


def test_banba_vref_sums_ctat_and_ptat():
    vref = ref.banba_vref(0.6, 0.054, R1_OHM, R0_OHM, R2_OHM)
    assert vref == pytest.approx(R2_OHM * (0.6 / R1_OHM + 0.054 / R0_OHM))


def test_doubled_r2_doubles_vref():
    pnp = ideal_pnp()
    single = ref.banba_core(pnp, R1_OHM, R0_OHM, R2_OHM)
    double = ref.banba_core(pnp, R1_OHM, R0_OHM, 2 * R2_OHM)
    assert double.vref == pytest.approx(2 * single.vref, rel=1e-12)
    assert exact_vref(pnp, {"r2": 1.0}) == pytest.approx(2 * exact_vref(pnp, {}), rel=1e-9)


def test_core_lands_near_600mv_with_the_design_ratios():
    core = ref.banba_core(ideal_pnp(), R1_OHM, R0_OHM, R2_OHM)
    assert 0.5 < core.vref < 0.7
    assert core.vref == pytest.approx(exact_vref(ideal_pnp(), {}), rel=1e-6)


def test_kit_resistor_coefficient_at_2000_ohm_per_square():
    assert ref.resistor_temperature_factor(25.0, 2000.0) == pytest.approx(1.0)
    assert ref.resistor_temperature_factor(75.0, 2000.0) == pytest.approx(1 - 2.47e-3 * 50 + 2.7e-6 * 2500)
    assert ref.sheet_resistance(4.98088e6, ref.R2) == pytest.approx(2000, rel=0.01)


def test_sheet_resistance_narrows_only_below_0p69_um():
    wide = ref.Resistor(w=0.69, l=1000.0592)
    narrow = ref.Resistor(w=0.35, l=1000.0592)
    assert ref.sheet_resistance(2000 * 1000 / 0.634, wide) == pytest.approx(2000, rel=1e-9)
    assert ref.sheet_resistance(2000 * 1000 / (0.294 - 0.0672 * 0.34), narrow) == pytest.approx(2000, rel=1e-9)


def test_equal_resistor_change_moves_vref_through_veb1_alone():
    pnp = ideal_pnp()
    cold = ref.banba_core(pnp, R1_OHM, R0_OHM, R2_OHM)
    low = ref.banba_core(pnp, 0.9 * R1_OHM, 0.9 * R0_OHM, 0.9 * R2_OHM)
    assert low.ptat == pytest.approx(cold.ptat, rel=1e-6)
    shift = R2_OHM / R1_OHM * ref.thermal_voltage(27) * np.log(1 / 0.9)
    assert low.vref - cold.vref == pytest.approx(shift, rel=1e-3)


# ----------------------------------------------------------------------------
# Error terms
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, step", [
    ("offset", 1e-5), ("v_eb1", 1e-5), ("v_eb2", 1e-5),
    ("r1_a", 1e-4), ("r1_b", 1e-4), ("r0", 1e-4), ("r2", 1e-4),
    ("source_a", 1e-4), ("source_b", 1e-4), ("source_ref", 1e-4)])
def test_each_gain_matches_the_exact_loop(name, step):
    pnp = ideal_pnp()
    gains = ref.error_gains(ref.banba_core(pnp, R1_OHM, R0_OHM, R2_OHM), R_FILTER)
    slope = (exact_vref(pnp, {name: step}) - exact_vref(pnp, {name: -step})) / (2 * step)
    assert gains[name] == pytest.approx(slope, rel=0.01, abs=1e-4)


def test_offset_gain_is_about_6p7_and_lowers_vref():
    core = ref.banba_core(ideal_pnp(), R1_OHM, R0_OHM, R2_OHM)
    gain = ref.error_gains(core, R_FILTER)["offset"]
    r_e = ref.thermal_voltage(27) / core.i_e
    expected = R2_OHM / R0_OHM * (1 + r_e / R1_OHM) * (1 + (R0_OHM + r_e) / R1_OHM)
    assert gain == pytest.approx(-expected, rel=1e-3)
    assert 6 < -gain < 7.5


def test_reset_current_comes_off_vref_through_r2_and_the_filter():
    core = ref.banba_core(ideal_pnp(), R1_OHM, R0_OHM, R2_OHM)
    gains = ref.error_gains(core, R_FILTER)
    terms = ref.vref_terms(gains, 0.0, 0.0, 0.0, 0.0, 1e-9)
    assert terms["reset"] == pytest.approx(-1e-9 * (R2_OHM + R_FILTER))
    assert ref.model_vref(core, terms) == pytest.approx(core.vref - 1e-9 * (R2_OHM + R_FILTER))


def test_leakage_offset_enters_like_the_ota_offset():
    core = ref.banba_core(ideal_pnp(), R1_OHM, R0_OHM, R2_OHM)
    gains = ref.error_gains(core, R_FILTER)
    terms = ref.vref_terms(gains, 1e-4, 3e-4, 0.0, 0.0, 0.0)
    assert terms["leakage"] == pytest.approx(3 * terms["offset"])
    assert terms["offset"] == pytest.approx(gains["offset"] * 1e-4)


def test_random_terms_add_in_quadrature():
    gains = {name: 0.0 for name in ref.ERRORS}
    gains.update(offset=-6.5, source_b=-0.9, source_ref=0.6)
    sigmas = {name: 0.0 for name in ref.ERRORS}
    sigmas.update(offset=1e-3, source_b=4e-3, source_ref=4e-3)
    terms = ref.random_terms(gains, sigmas)
    assert terms["offset"] == pytest.approx(3 * 6.5e-3)
    assert terms["source"] == pytest.approx(3 * 4e-3 * np.hypot(0.9, 0.6))
    assert terms["veb"] == 0 and terms["ratio"] == 0
    assert terms["rss"] == pytest.approx(np.hypot(terms["offset"], terms["source"]))


def test_agreement_is_the_worst_difference_in_either_direction():
    assert ref.agreement_mv([0.600, 0.603], [0.601, 0.600]) == pytest.approx(3.0)
    assert ref.agreement_mv([0.601, 0.600], [0.600, 0.603]) == pytest.approx(3.0)


def test_agreement_refuses_missing_or_bad_points():
    with pytest.raises(ValueError):
        ref.agreement_mv([0.6, 0.6], [0.6])
    with pytest.raises(ValueError):
        ref.agreement_mv([], [])
    with pytest.raises(ValueError):
        ref.agreement_mv([0.6, np.nan], [0.6, 0.6])


def test_pnp_table_refuses_a_falling_current():
    with pytest.raises(ValueError):
        ref.Pnp([0.5, 0.6, 0.7], [1e-9, 1e-10, 1e-8])
    with pytest.raises(ValueError):
        ideal_pnp().v_eb(1.0)


# ----------------------------------------------------------------------------
# Devices and decks
# ----------------------------------------------------------------------------

def test_device_geometry_reads_like_the_netlist():
    assert ref.SOURCE.geometry() == "w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58"
    assert ref.SOURCE_REF.geometry() == "w=28 l=8 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16"
    assert ref.CLAMP_P.geometry() == "w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    assert ref.CLAMP_N.geometry() == "w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"
    assert ref.PARK_N.geometry() == "w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    four = ref.Mos("sky130_fd_pr__pfet_01v8_lvt", w=4, l=1, nf=4)
    assert four.geometry() == "w=4 l=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74"


def device_lines(deck):
    return [line for line in deck.splitlines() if line.startswith("x")]


def test_source_deck_sweeps_both_drawings_on_one_gate():
    deck = bench.source_deck("header.spice", "cells.spice", 1.5)
    assert device_lines(deck) == [
        f"xdegen vdd degen vdd {ref.RESISTOR} w=1.41 l=561.88",
        "xsource drain_a gate degen vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 ad=8.12 as=8.12 pd=56.58 ps=56.58",
        f"xdegen_ref vdd degen_ref vdd {ref.RESISTOR} w=1.41 l=561.88",
        "xsource_ref drain_ref gate degen_ref vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=2 "
        "ad=4.06 as=8.12 pd=28.58 ps=57.16"]
    writes = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert len(writes) == len(bench.TEMPERATURES) * len(bench.SOURCE_DRAINS)
    assert all(line.endswith("i(vsense_a) i(vsense_ref)") for line in writes)


def test_loaded_ota_holds_the_released_clamp_and_park_switches_alone():
    bare = device_lines(bench.ota_deck("header.spice", "cells.spice", 1.5, "bare"))
    loaded = device_lines(bench.ota_deck("header.spice", "cells.spice", 1.5, "loaded"))
    assert loaded[:len(bare)] == bare
    assert loaded[len(bare):] == [
        "xclamp_p out vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xclamp_n out 0 vdd 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "xpark_p vdd vdd out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
        "xpark_n vdd 0 out 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"]


def write_sources(folder, gate, ref_share, columns=2):
    for index, drain in enumerate(bench.SOURCE_DRAINS):
        current = 1e-7 * (1 + 0.01 * drain) * np.exp((gate[-1] - gate) / 0.05)
        fields = [gate, current, gate, ref_share * current][:2 * columns]
        np.savetxt(folder / f"source_{bench.tag(27.0)}_{index}.dat", np.column_stack(fields), fmt="%.10e")


def test_ref_source_current_comes_from_its_own_table(tmp_path):
    gate = bench.sweep(*bench.gate_sweep(1.5))
    write_sources(tmp_path, gate, 0.998)
    tables = bench.Tables.__new__(bench.Tables)
    tables.gate = gate
    tables.source, tables.source_ref = bench.read_sources(tmp_path, 27.0, gate)
    a = tables.source_current(0.9, 0.7)
    assert a == pytest.approx(1e-7 * 1.007 * np.exp((gate[-1] - 0.9) / 0.05), rel=1e-3)
    assert tables.source_current(0.9, 0.7, "ref") / a == pytest.approx(0.998, rel=1e-9)
    with pytest.raises(KeyError):
        tables.source_current(0.9, 0.7, "b")


def test_source_tables_without_the_ref_drawing_or_positive_current_fail(tmp_path):
    gate = bench.sweep(*bench.gate_sweep(1.5))
    write_sources(tmp_path, gate, 0.998, columns=1)
    with pytest.raises(ValueError):
        bench.read_sources(tmp_path, 27.0, gate)
    write_sources(tmp_path, gate, -1.0)
    with pytest.raises(ValueError, match="not positive"):
        bench.read_sources(tmp_path, 27.0, gate)
    write_sources(tmp_path, gate, 0.998)
    with pytest.raises(ValueError, match="gate sweep"):
        bench.read_sources(tmp_path, 27.0, gate + 1e-3)


# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------

def test_noise_groups_follow_the_instance_names():
    assert ref.noise_group(("xbandgap", "xq2_7")) == "pnp"
    assert ref.noise_group(("xbandgap", "xpair_a")) == "ota_pair"
    assert ref.noise_group(("xbandgap", "xsource_ref")) == "sources"
    assert ref.noise_group(("xbandgap", "xsource_bias")) == "bias_and_ready"
    for device in ("xclamp", "xclamp_top", "xclamp_p", "xpull", "xhold", "xhold_sense", "xslope_cap",
                   "xtaper", "xshort_n", "xpark_p", "xsettle_res", "xarrived_n", "xarrive_hold", "xpre_on"):
        assert ref.noise_group(("xbandgap", device)) == "start_up"
    assert ref.noise_group(("xbandgap", "xready_p")) == "bias_and_ready"
    assert ref.noise_group(("xpor", "xpair_ref")) == "outside"
    assert ref.noise_group(()) == "outside"


# ----------------------------------------------------------------------------
# Bench outputs
# ----------------------------------------------------------------------------

def test_noise_log_gives_device_totals_without_their_parts():
    total, devices = bench.read_noise((CASES / "model_noise.log").read_text())
    assert total == pytest.approx(4.692547e-4)
    assert devices[("xbandgap", "xpair_a")] == pytest.approx(3e-4)
    assert devices[("xbandgap", "xq1")] == pytest.approx(3e-4)
    assert devices[("xbandgap", "xr2")] == pytest.approx(np.sqrt(2) * 1e-5)
    assert devices[()] == pytest.approx(2e-4)
    groups = ref.group_noise(devices, total)
    assert groups["pnp"] == pytest.approx(3e-4)
    assert groups["resistors"] == pytest.approx(np.sqrt(2) * 1e-5)


def test_noise_log_without_total_or_garbled_fails():
    with pytest.raises(ValueError):
        bench.read_noise((CASES / "model_noise_no_total.log").read_text())
    with pytest.raises(ValueError):
        bench.read_noise((CASES / "model_noise_garbled.log").read_text())


def test_noise_that_does_not_add_up_fails():
    with pytest.raises(ValueError):
        ref.group_noise({("xbandgap", "xq1"): 3e-4}, 5e-4)


UP   = np.array([0.0, 1.0, 2.0])
DOWN = UP[::-1]


def test_a_point_with_vref_out_of_range_is_false_on_either_side():
    points = {"supply_ua": np.array([1.0, 2.2, 1.0, 1.0]),
              "ready": np.full(4, 1.5), "vdd": np.full(4, 1.5),
              "vref": np.array([0.6, 1.28, 0.2, 0.899])}
    assert list(bench.valid_points(points)) == [True, False, False, True]


def test_sweeps_merge_around_a_false_point():
    up = bench.read_sweep(CASES / "model_sweep_up.dat", UP)
    down = bench.read_sweep(CASES / "model_sweep_down.dat", DOWN)
    assert list(bench.valid_points(up)) == [True, False, True]
    points = bench.merge_sweeps(up, down, [0.0, 1.0, 2.0])
    assert points["vref"] == pytest.approx([0.601202, 0.601207, 0.601210])
    assert points["supply_ua"] == pytest.approx([0.98, 0.981, 0.982])
    again = bench.merge_sweeps(reverse(down), reverse(up), [2.0, 0.0])
    assert again["vref"] == pytest.approx([0.601210, 0.601202])


def reverse(points):
    return {name: values[::-1] for name, values in points.items()}


def test_a_temperature_with_no_true_point_fails():
    up = bench.read_sweep(CASES / "model_sweep_up.dat", UP)
    down = bench.read_sweep(CASES / "model_sweep_down_false.dat", DOWN)
    with pytest.raises(ValueError, match="no true operating point"):
        bench.merge_sweeps(up, down, [0.0, 1.0, 2.0])


def test_a_false_point_between_model_temperatures_is_passed_over():
    up = bench.read_sweep(CASES / "model_sweep_up.dat", UP)
    down = bench.read_sweep(CASES / "model_sweep_down_false.dat", DOWN)
    missing = ~(bench.valid_points(up) | bench.valid_points(reverse(down)))
    assert list(missing) == [False, True, False]
    points = bench.merge_sweeps(up, down, [0.0, 2.0])
    assert points["vref"] == pytest.approx([0.601202, 0.601210])


def test_sweeps_that_disagree_fail():
    up = bench.read_sweep(CASES / "model_sweep_up.dat", UP)
    down = bench.read_sweep(CASES / "model_sweep_down.dat", DOWN)
    down["vref"] = down["vref"] + 1e-3
    with pytest.raises(ValueError, match="disagree"):
        bench.merge_sweeps(up, down, [0.0, 2.0])


def test_missing_truncated_garbled_or_misordered_sweeps_fail():
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / "model_sweep_absent.dat", UP)
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / "model_sweep_truncated.dat", UP)
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / "model_sweep_garbled.dat", UP)
    with pytest.raises(ValueError):
        bench.read_sweep(CASES / "model_sweep_up.dat", DOWN)
    up = bench.read_sweep(CASES / "model_sweep_up.dat", UP)
    down = bench.read_sweep(CASES / "model_sweep_down.dat", DOWN)
    with pytest.raises(ValueError):
        bench.merge_sweeps(up, down, [0.0, 5.0])


def test_wrdata_columns_are_read_and_checked():
    scale, values = bench.read_columns(CASES / "model_wrdata.dat", 2, 4)
    assert scale == pytest.approx([0.500, 0.501, 0.502, 0.503])
    assert values[:, 0] == pytest.approx(-1e-9 * np.exp((scale - 0.5) / 0.025), rel=1e-6)
    assert values[:, 1] == pytest.approx(-2e-9)


def test_missing_truncated_or_garbled_wrdata_fails():
    with pytest.raises(ValueError):
        bench.read_columns(CASES / "model_wrdata_absent.dat", 2, 4)
    with pytest.raises(ValueError):
        bench.read_columns(CASES / "model_wrdata_truncated.dat", 2, 4)
    with pytest.raises(ValueError):
        bench.read_columns(CASES / "model_wrdata_garbled.dat", 2, 4)
    with pytest.raises(ValueError):
        bench.read_columns(CASES / "model_wrdata.dat", 1, 4)


def test_crossing_interpolates_and_refuses_a_level_out_of_range():
    assert bench.crossing([0, 1, 2], [0.0, 1.0, 3.0], 2.0) == pytest.approx(1.5)
    assert bench.crossing([0, 1, 2], [3.0, 1.0, 0.0], 2.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        bench.crossing([0, 1, 2], [0.0, 1.0, 3.0], 4.0)


def test_transfer_is_read_as_complex_and_garbled_fails():
    with pytest.raises(ValueError):
        bench.read_transfer(CASES / "model_transfer_garbled.dat", bench.TRANSFER_POINTS)
    with pytest.raises(ValueError):
        bench.read_transfer(CASES / "model_transfer_absent.dat", bench.TRANSFER_POINTS)


def test_resistor_noise_of_a_flat_transfer(tmp_path):
    frequency = np.logspace(1, 7, bench.TRANSFER_POINTS)
    for scale, name in enumerate(bench.RESISTOR_PROBES, 1):
        rows = [f"{hertz:.10e} {-scale * 1e6:.10e} 0" for hertz in frequency]
        (tmp_path / f"transfer_{name}.dat").write_text("\n".join(rows) + "\n")
    resistances = {name: 1e6 for name in bench.RESISTOR_PROBES}
    noise = bench.resistor_noise(tmp_path, resistances, 27.0)
    band = frequency[-1] - frequency[0]
    unit = np.sqrt(4 * ref.BOLTZMANN * (27 + ref.KELVIN) / 1e6 * 1e12 * band)
    for scale, name in enumerate(bench.RESISTOR_PROBES, 1):
        assert noise[name] == pytest.approx(scale * unit, rel=1e-6)


# ----------------------------------------------------------------------------
# VREF plot
# ----------------------------------------------------------------------------

plot_spec = importlib.util.spec_from_file_location("plot_vref", ROOT / "model" / "plot_vref.py")
plot_vref = importlib.util.module_from_spec(plot_spec)
plot_spec.loader.exec_module(plot_vref)


def test_plot_reads_the_three_corners():
    tables = plot_vref.corner_tables(CASES / "model_run")
    assert list(tables) == ["tt", "ss_cold", "ff_hot"]
    assert tables["ff_hot"][2] == pytest.approx([70, 0.59746, 0.59740])


def test_plot_fails_on_a_missing_or_garbled_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        table = CASES / "model_run" / "spec" / "model" / corner / "vref_temperature.csv"
        (folder / "vref_temperature.csv").write_text(table.read_text())
    with pytest.raises(ValueError, match="ff_hot"):
        plot_vref.corner_tables(tmp_path)
    with pytest.raises(ValueError):
        plot_vref.corner_tables(CASES / "model_run_garbled")
    assert plot_vref.main(["plot_vref.py", str(tmp_path), str(tmp_path / "vref.png")]) == 1
    assert not (tmp_path / "vref.png").exists()
