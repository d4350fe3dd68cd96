# ----------------------------------------------------------------------------
# measure.py
# Waveform measurements shared by the start-up benches
# ----------------------------------------------------------------------------

import numpy as np

ARMED_VDD_V = 0.4
LOW_SHARE   = 0.1
HIGH_SHARE  = 0.9


def read_wrdata(path, names):
    """Read an ngspice wrdata file of len(names) vectors on one time axis."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read waveform file {path}: {error}") from error
    if raw.shape[1] != 2 * len(names) or raw.shape[0] < 2:
        raise ValueError(f"{path} has shape {raw.shape}, expected {2 * len(names)} columns")
    time = raw[:, 0]
    if not np.all(np.isfinite(raw)):
        raise ValueError(f"{path} holds non-finite values")
    if not np.all(raw[:, 0::2] == time[:, None]):
        raise ValueError(f"{path} does not share one time axis")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path} runs backwards in time")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Reset releases
# ----------------------------------------------------------------------------

def high_indices(vdd, signal):
    """Samples where a logic signal rises through VDD/2 while VDD is armed.

    The count arms above ARMED_VDD_V, and a signal that is already high when
    VDD first passes that level counts as a rise at that sample."""
    high = (signal > vdd / 2) & (vdd > ARMED_VDD_V)
    previous = np.concatenate(([False], high[:-1]))
    return np.flatnonzero(high & ~previous)


def release_indices(vdd, por_n):
    """Samples where POR_N is released, as counted by high_indices."""
    return high_indices(vdd, por_n)


def first_high_us(time, vdd, signal):
    """Time in us of the first rise of a logic signal, None if it never rises."""
    indices = high_indices(vdd, signal)
    if len(indices) == 0:
        return None
    return time[indices[0]] * 1e6


def value_at_supply(vdd, values, level):
    """A waveform's value where VDD first rises through level, interpolated."""
    crossing = np.flatnonzero((vdd[:-1] < level) & (vdd[1:] >= level))
    if len(crossing) == 0:
        raise ValueError(f"VDD never rises through {level} V")
    index = crossing[0]
    share = (level - vdd[index]) / (vdd[index + 1] - vdd[index])
    return values[index] + share * (values[index + 1] - values[index])


def releases(time, vdd, vref, por_n, start=0):
    """Count of releases from sample start on, and time, VDD and VREF at the first one."""
    indices = release_indices(vdd, por_n)
    indices = indices[indices >= start]
    if len(indices) == 0:
        return {"releases": 0}
    first = indices[0]
    return {"releases": len(indices),
            "release_us": time[first] * 1e6,
            "release_vdd_v": vdd[first],
            "vref_at_release_v": vref[first]}


# ----------------------------------------------------------------------------
# Logic activity
# ----------------------------------------------------------------------------

def full_swing_edges(time, vdd, signal, start, stop):
    """Edges between 10% and 90% of VDD inside [start, stop].

    A signal that only reaches part way between the rails counts nothing."""
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise ValueError(f"no samples between {start} and {stop}")
    level = np.zeros(len(time), dtype=int)
    level[signal > HIGH_SHARE * vdd] = 1
    level[signal < LOW_SHARE * vdd] = -1
    states = level[window]
    states = states[states != 0]
    if len(states) == 0:
        return 0
    return int(np.count_nonzero(np.diff(states)))


# ----------------------------------------------------------------------------
# Supply current
# ----------------------------------------------------------------------------

def peak_average(time, current, window):
    """Largest average of a waveform over any interval of length window."""
    if window <= 0 or time[-1] - time[0] < window:
        raise ValueError(f"the record of {time[-1] - time[0]:.3g} s is shorter than the {window:.3g} s window")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    starts = np.concatenate((time[time <= time[-1] - window], time[time >= time[0] + window] - window))
    averages = (np.interp(starts + window, time, charge) - np.interp(starts, time, charge)) / window
    return averages.max()


# ----------------------------------------------------------------------------
# Supply dips
# ----------------------------------------------------------------------------

DIP_DROP_V = 0.05


def dip_start(vdd, drop=DIP_DROP_V):
    """First sample at which VDD lies drop below the highest level it has reached."""
    peak = np.maximum.accumulate(vdd)
    fallen = np.flatnonzero(vdd < peak - drop)
    if len(fallen) == 0:
        raise ValueError(f"VDD never falls by {drop} V from its peak")
    return fallen[0]


def fall_index(vdd, signal, start):
    """Last sample above VDD/2 before a logic signal first falls through it, from sample start on."""
    margin = signal - vdd / 2
    falling = np.flatnonzero((margin[start:-1] > 0) & (margin[start + 1:] <= 0)) + start
    if len(falling) == 0:
        raise ValueError("the signal never falls through VDD/2")
    return falling[0]


def fall_supply(vdd, signal, start):
    """VDD where a logic signal first falls through VDD/2 from sample start on, interpolated."""
    margin = signal - vdd / 2
    index = fall_index(vdd, signal, start)
    share = margin[index] / (margin[index] - margin[index + 1])
    return vdd[index] + share * (vdd[index + 1] - vdd[index])


def lowest_high_supply(vdd, signal, start):
    """Lowest armed VDD at which a logic signal is above VDD/2, from sample start on."""
    high = (np.arange(len(vdd)) >= start) & (vdd > ARMED_VDD_V) & (signal > vdd / 2)
    if not np.any(high):
        raise ValueError("the signal is never high while VDD is armed")
    return vdd[high].min()
