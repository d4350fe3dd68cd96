# ----------------------------------------------------------------------------
# reference.py
# Banba VREF model and its error budget
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


# ----------------------------------------------------------------------------
# Devices of cells/bandgap.spice
# ----------------------------------------------------------------------------

# These are the design values, typed from the netlist rather than read from
# it, so that a slip in the netlist shows as a disagreement with the model.

@dataclass(frozen=True)
class Resistor:
    w: float
    l: float


@dataclass(frozen=True)
class Mos:
    model: str
    w: float
    l: float
    nf: int = 1

    def geometry(self):
        # Fingers alternate source and drain stripes, drain inside. Two
        # fingers therefore share one drain between two sources.
        diffusion = 0.29
        finger = self.w / self.nf
        stripe_area = finger * diffusion
        stripe_perimeter = 2 * (finger + diffusion)
        drains = (self.nf + 1) // 2
        sources = self.nf // 2 + 1
        fingers = f" nf={self.nf}" if self.nf > 1 else ""
        return (f"w={self.w} l={self.l}{fingers}"
                f" ad={drains * stripe_area:.4g} as={sources * stripe_area:.4g}"
                f" pd={drains * stripe_perimeter:.4g} ps={sources * stripe_perimeter:.4g}")


N_RATIO      = 8
PNP          = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RESISTOR     = "sky130_fd_pr__res_xhigh_po"
R1           = Resistor(w=0.35, l=1433.07)
R0           = Resistor(w=0.69, l=275.1)
R2           = Resistor(w=0.35, l=675.5)
R_FILTER     = Resistor(w=0.35, l=271)
SOURCE       = Mos("sky130_fd_pr__pfet_01v8_lvt", w=28, l=8)
SOURCE_REF   = Mos("sky130_fd_pr__pfet_01v8_lvt", w=28, l=8, nf=2)
SOURCE_DEGEN = Resistor(w=1.41, l=561.88)
PAIR         = Mos("sky130_fd_pr__nfet_01v8", w=10, l=4)
TAIL         = Resistor(w=0.69, l=117.2)
LOAD         = Mos("sky130_fd_pr__pfet_01v8_lvt", w=6, l=2)
LOAD_DEGEN   = Resistor(w=0.69, l=263.11)
RESET_INPUT  = Mos("sky130_fd_pr__nfet_01v8_lvt", w=4, l=2)    # xpair_ref of cells/por.spice
CLAMP_P      = Mos("sky130_fd_pr__pfet_01v8_lvt", w=0.42, l=2)
CLAMP_N      = Mos("sky130_fd_pr__nfet_01v8_lvt", w=8, l=0.5)
PARK_P       = Mos("sky130_fd_pr__pfet_01v8_lvt", w=0.42, l=2)
PARK_N       = Mos("sky130_fd_pr__nfet_01v8_lvt", w=1, l=0.5)


# body coefficients of the kit's res_xhigh_po, which ngspice drops
RESISTOR_TC_BASE  = -1.47e-3     # 1/K, plus RESISTOR_TC_SHEET times the sheet resistance
RESISTOR_TC_SHEET = -5e-7        # 1/K per ohm/square
RESISTOR_TC2      = 2.7e-6       # 1/K2
RESISTOR_TNOM     = 25.0


def sheet_resistance(resistance, size):
    """Body sheet resistance of a long res_xhigh_po from its value.

    Below 0.69 um the kit narrows the width by a further 0.0672 um per um."""
    width = size.w - 0.056 - 0.0672 * max(0.69 - size.w, 0.0)
    return resistance * width / (size.l - 0.0592)


def resistor_temperature_factor(celsius, sheet):
    """R(T) / R(TNOM) that the kit's res_xhigh_po body would have."""
    delta = np.asarray(celsius, dtype=float) - RESISTOR_TNOM
    tc1 = RESISTOR_TC_BASE + RESISTOR_TC_SHEET * sheet
    return 1 + tc1 * delta + RESISTOR_TC2 * delta ** 2


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius) + KELVIN) / CHARGE


# ----------------------------------------------------------------------------
# One pnp, from a simulated VEB against emitter current
# ----------------------------------------------------------------------------

class Pnp:
    def __init__(self, v_eb, i_e):
        v_eb, i_e = np.asarray(v_eb, float), np.asarray(i_e, float)
        if v_eb.shape != i_e.shape or v_eb.size < 3:
            raise ValueError("the pnp table needs matching VEB and current columns")
        if not (np.all(np.isfinite(v_eb)) and np.all(np.isfinite(i_e))):
            raise ValueError("the pnp table holds a value that is not finite")
        if np.any(i_e <= 0) or np.any(np.diff(i_e) <= 0) or np.any(np.diff(v_eb) <= 0):
            raise ValueError("pnp current is not positive and rising with VEB")
        self.log_i = np.log(i_e)
        self.v_eb_grid = v_eb

    def lowest(self):
        return np.exp(self.log_i[0])

    def highest(self):
        return np.exp(self.log_i[-1])

    def v_eb(self, i_e):
        log_i = np.log(i_e)
        if np.any(log_i < self.log_i[0]) or np.any(log_i > self.log_i[-1]):
            raise ValueError(f"emitter current {i_e} A is outside the pnp table")
        return np.interp(log_i, self.log_i, self.v_eb_grid)

    def resistance(self, i_e):
        """Small-signal dVEB/dIE."""
        slope = np.gradient(self.v_eb_grid, self.log_i)
        return np.interp(np.log(i_e), self.log_i, slope) / i_e


# ----------------------------------------------------------------------------
# Banba equations
# ----------------------------------------------------------------------------

def ctat_current(v_eb1, r1):
    return v_eb1 / r1


def ptat_current(delta_v_eb, r0):
    return delta_v_eb / r0


def banba_vref(v_eb1, delta_v_eb, r1, r0, r2):
    """VREF = R2 (VEB1 / R1 + dVEB / R0)."""
    return r2 * (ctat_current(v_eb1, r1) + ptat_current(delta_v_eb, r0))


def delta_v_eb(pnp, i_e, n_ratio=N_RATIO):
    """VEB of one pnp less VEB of n in parallel, both at emitter current i_e."""
    return pnp.v_eb(i_e) - pnp.v_eb(i_e / n_ratio)


def ptat_fixed_point(pnp, r0, n_ratio=N_RATIO):
    """Emitter current at which dVEB(I) = I R0."""
    low, high = pnp.lowest() * n_ratio * 1.001, pnp.highest() * 0.999

    def residual(current):
        return delta_v_eb(pnp, current, n_ratio) - current * r0

    if residual(low) * residual(high) > 0:
        raise ValueError(f"the PTAT loop has no fixed point between {low:.3g} and {high:.3g} A")
    return brentq(residual, low, high, xtol=1e-18, rtol=1e-12)


@dataclass(frozen=True)
class Core:
    """Ideal Banba point: equal branch currents and equal inputs."""
    i_e: float
    v_eb1: float
    delta_v_eb: float
    r1: float
    r0: float
    r2: float
    r_e1: float       # dVEB/dIE of Q1
    r_e2: float       # dVEB/dIE of the Q2 array

    @property
    def i_branch(self):
        return ctat_current(self.v_eb1, self.r1) + ptat_current(self.delta_v_eb, self.r0)

    @property
    def ctat(self):
        return self.r2 * ctat_current(self.v_eb1, self.r1)

    @property
    def ptat(self):
        return self.r2 * ptat_current(self.delta_v_eb, self.r0)

    @property
    def vref(self):
        return banba_vref(self.v_eb1, self.delta_v_eb, self.r1, self.r0, self.r2)


def banba_core(pnp, r1, r0, r2, n_ratio=N_RATIO):
    i_e = ptat_fixed_point(pnp, r0, n_ratio)
    return Core(i_e=i_e, v_eb1=float(pnp.v_eb(i_e)), delta_v_eb=float(delta_v_eb(pnp, i_e, n_ratio)),
                r1=r1, r0=r0, r2=r2, r_e1=float(pnp.resistance(i_e)),
                r_e2=float(pnp.resistance(i_e / n_ratio)) / n_ratio)


# ----------------------------------------------------------------------------
# Error terms
# ----------------------------------------------------------------------------

ERRORS = ("offset", "v_eb1", "v_eb2", "r1_a", "r1_b", "r0", "r2",
          "source_a", "source_b", "source_ref", "reset_current")


def error_gains(core, r_filter):
    """dVREF per unit of each error, from the Banba loop linearised at the core.

    offset is V(branch_a) - V(branch_b) held by the OTA, v_eb1 and v_eb2 add
    to the VEB of Q1 and of the Q2 array, the resistor and source errors are
    relative, and reset_current is drawn from VREF."""
    r_b = core.r0 + core.r_e2
    denominator = r_b - core.r_e1
    lift = 1 + core.r_e1 / core.r1
    ctat = ctat_current(core.v_eb1, core.r1)

    # Q1 current shift per unit error, and the branch current that does not pass Q1
    shift = {"offset":   -(1 + r_b / core.r1) / denominator,
             "v_eb1":    1 / denominator,
             "v_eb2":    -1 / denominator,
             "r1_a":     ctat * r_b / denominator,
             "r1_b":     -ctat * r_b / denominator,
             "r0":       -core.delta_v_eb / denominator,
             "source_b": -core.i_branch * r_b / denominator}
    direct = {"v_eb1": 1 / core.r1, "r1_a": -ctat}

    gains = {name: core.r2 * (lift * shift[name] + direct.get(name, 0.0)) for name in shift}
    gains["r2"] = core.vref
    gains["source_ref"] = core.vref
    gains["source_a"] = -gains["source_b"] - gains["source_ref"]
    gains["reset_current"] = -(core.r2 + r_filter)
    return {name: gains[name] for name in ERRORS}


def vref_terms(gains, offset, leakage, source_b, source_ref, reset_current):
    """Systematic VREF terms beside the Banba value, in V.

    offset is the bare OTA's own, leakage the further offset that the
    released clamp switches on its output cause, and source_b and
    source_ref are those sources' currents relative to source a, less one."""
    return {"offset":  gains["offset"] * offset,
            "leakage": gains["offset"] * leakage,
            "sources": gains["source_b"] * source_b + gains["source_ref"] * source_ref,
            "reset":   gains["reset_current"] * reset_current}


def model_vref(core, terms):
    return core.vref + sum(terms.values())


# ----------------------------------------------------------------------------
# Error budget
# ----------------------------------------------------------------------------

BUDGET_GROUPS = {"veb":    ("v_eb1", "v_eb2"),
                 "ratio":  ("r1_a", "r1_b", "r0", "r2"),
                 "offset": ("offset",),
                 "source": ("source_a", "source_b", "source_ref")}


def random_terms(gains, sigmas):
    """3-sigma VREF terms in V from independent 1-sigma errors, and their RSS."""
    terms = {}
    for group, names in BUDGET_GROUPS.items():
        terms[group] = 3 * np.sqrt(sum((gains[name] * sigmas[name]) ** 2 for name in names))
    terms["rss"] = np.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def agreement_mv(model, bandgap):
    """Largest |model - bandgap| in mV over matched temperatures."""
    model = np.asarray(model, dtype=float)
    bandgap = np.asarray(bandgap, dtype=float)
    if model.shape != bandgap.shape or model.size == 0:
        raise ValueError(f"{model.size} model points against {bandgap.size} bandgap points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(bandgap))):
        raise ValueError("a VREF value is not finite")
    return 1e3 * np.max(np.abs(model - bandgap))


# ----------------------------------------------------------------------------
# Noise groups
# ----------------------------------------------------------------------------

NOISE_GROUPS = (
    ("pnp",       ("xq1", "xq2_")),
    ("sources",   ("xsource_a", "xsource_b", "xsource_ref", "xdegen_a", "xdegen_b", "xdegen_ref")),
    ("ota_pair",  ("xpair_", "xtail")),
    ("ota_load",  ("xload_", "xdegen_mirror", "xdegen_out")),
    ("resistors", ("xr1_", "xr0", "xr2", "xfilter_")),
    ("start_up",  ("xkick_", "xpull", "xclamp", "xclamp_", "xarrive_", "xarrived_", "xpre_", "xhold",
                   "xhold_", "xslope_", "xcopy_", "xtaper", "xtaper_", "xshort_", "xpark_", "xsettle_")),
)


def noise_group(path):
    """Budget group of a device from its instance path, such as ('xbandgap', 'xsource_a')."""
    if not path or path[0] != "xbandgap":
        return "outside"
    if len(path) < 2:
        raise ValueError(f"device path {path} has no instance inside the bandgap")
    for group, prefixes in NOISE_GROUPS:
        if any(path[1] == prefix or (prefix.endswith("_") and path[1].startswith(prefix))
               for prefix in prefixes):
            return group
    return "bias_and_ready"


def group_noise(contributions, total):
    """Device rms noise summed per group as powers, checked against the total."""
    groups = {}
    for path, rms in contributions.items():
        name = noise_group(path)
        groups[name] = groups.get(name, 0.0) + rms ** 2
    summed = np.sqrt(sum(groups.values()))
    if total <= 0 or abs(summed / total - 1) > 0.02:
        raise ValueError(f"device noise adds to {summed:.4g} V against a total of {total:.4g} V")
    return {name: np.sqrt(power) for name, power in groups.items()}
