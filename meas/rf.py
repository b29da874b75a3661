"""RF figures from ngspice waveforms. Input that cannot be judged raises MeasureError."""

import math

import numpy as np

R_LOAD = 50.0
LINEAR_DB = 0.05
# a wake's final value: two windows of 48 periods (19.6 ns at 2.45 GHz) at the end of the run, within 0.05 dB
FINAL_CYCLES = 48
SETTLED_DB = 0.05


class MeasureError(Exception):
    """The waveform or the figures given cannot yield the figure asked for."""


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames: {name: array}."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or not rows:
        raise MeasureError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else '?'} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the first column (time) does not rise")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power {watts} W has no dBm")
    return 10.0 * math.log10(watts / 1e-3)


def available_dbm(vs_amplitude):
    """Available power of a 50 ohm source of open-circuit amplitude vs_amplitude (V)."""
    return dbm(vs_amplitude ** 2 / (8.0 * R_LOAD))


def _window(t, t_start, freq, cycles):
    if cycles < 1 or cycles != int(cycles):
        raise MeasureError(f"{cycles} cycles: a window takes a whole number of cycles")
    t_stop = t_start + cycles / freq
    if t_start < t[0] or t_stop > t[-1] * (1 + 1e-12):
        raise MeasureError(f"window {t_start:.4g}..{t_stop:.4g} s lies outside the run {t[0]:.4g}..{t[-1]:.4g} s")
    return t_stop


def harmonic(t, v, freq, t_start, cycles, order=1, points_per_cycle=64):
    """Complex amplitude (peak) of harmonic `order` of v over `cycles` whole periods from t_start."""
    t_stop = _window(t, t_start, freq, cycles)
    n = int(cycles * points_per_cycle)
    grid = t_start + np.arange(n) * (t_stop - t_start) / n
    samples = np.interp(grid, t, v)
    return 2.0 / n * np.sum(samples * np.exp(-2j * np.pi * order * freq * (grid - t_start)))


def mean(t, v, t_start, t_stop):
    """Time average of v between t_start and t_stop (trapezoids on the simulator's own points)."""
    if not t[0] <= t_start < t_stop <= t[-1] * (1 + 1e-12):
        raise MeasureError(f"average window {t_start:.4g}..{t_stop:.4g} s lies outside the run")
    grid = np.concatenate(([t_start], t[(t > t_start) & (t < t_stop)], [t_stop]))
    values = np.interp(grid, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (t_stop - t_start))


def pout_dbm(t, v_load, freq, t_start, cycles):
    """Fundamental power into the 50 ohm load."""
    amplitude = abs(harmonic(t, v_load, freq, t_start, cycles))
    return dbm(amplitude ** 2 / (2.0 * R_LOAD))


def first_crossing(pins, gains, i, target):
    """The lowest drive between pins[i - 1] and pins[i] where the parabola through three levels meets
    the target gain. A straight line between levels 3 dB apart misses by up to 0.4 dB."""
    picked = [i - 1, i, i + 1] if i + 1 < len(pins) else [i - 2, i - 1, i]
    x = np.array([pins[k] for k in picked], dtype=float)
    y = np.array([gains[k] for k in picked], dtype=float) - target
    curve = np.polyfit(x - pins[i - 1], y, 2)
    span = pins[i] - pins[i - 1]
    if abs(curve[0]) < 1e-12:
        roots = [-curve[2] / curve[1]]
    else:
        roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-9]
    inside = [root for root in roots if -1e-9 * span <= root <= span * (1 + 1e-9)]
    if not inside:
        raise MeasureError(f"no crossing of {target:.3f} dB between {pins[i - 1]:.2f} and {pins[i]:.2f} dBm in")
    return pins[i - 1] + min(max(min(inside), 0.0), span)


def compression(levels):
    """P1dB, the reference gain and the other per-level figures at P1dB's drive, lowest level first."""
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels: a compression search needs a reference, its linearity check and one more")
    pins = [level["pin_dbm"] for level in levels]
    if any(b <= a for a, b in zip(pins, pins[1:])):
        raise MeasureError("the drive levels do not rise")
    gains = [level["pout_dbm"] - level["pin_dbm"] for level in levels]
    reference, following = gains[0], gains[1]
    if abs(following - reference) > LINEAR_DB:
        raise MeasureError(f"the reference gain {reference:.3f} dB is not small-signal: the next level gives {following:.3f} dB")
    target = reference - 1.0
    for i in range(1, len(levels)):
        if gains[i] <= target:
            break
    else:
        raise MeasureError(f"the gain never falls 1 dB under {reference:.3f} dB up to {pins[-1]:.2f} dBm in")
    pin1db = first_crossing(pins, gains, i, target)
    share = (pin1db - pins[i - 1]) / (pins[i] - pins[i - 1])
    below, above = levels[i - 1], levels[i]

    def at(key):
        return below[key] + share * (above[key] - below[key])

    if any(level["pdc_w"] <= 0 for level in levels):
        raise MeasureError("a level draws no supply power")
    p1db = pin1db + target
    pae = 100.0 * (10 ** (p1db / 10) - 10 ** (pin1db / 10)) * 1e-3 / at("pdc_w")
    result = {"gain_db": reference, "gain_next_db": following, "pin1db_dbm": pin1db, "p1db_dbm": p1db, "pae_pct": pae}
    for key in below:
        if key not in ("pin_dbm", "pout_dbm", "pdc_w"):
            result[key] = at(key)
    return result


def crossing(t, v, level, rising=True, after=None):
    """Time of v's first crossing of level in the given direction, after `after`, by linear interpolation."""
    start = 0 if after is None else int(np.searchsorted(t, after))
    a, b = v[start:-1] - level, v[start + 1:] - level
    hits = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    if len(hits) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g}")
    i = start + hits[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def running_mean(t, v, period, step=None):
    """One-period running mean of v on a uniform grid: (grid, mean), the grid being each window's end."""
    step = step or period / 64
    if t[-1] - t[0] < period:
        raise MeasureError("the run is shorter than one period")
    grid = np.arange(t[0], t[-1] + step / 2, step)
    values = np.interp(grid, t, v)
    width = int(round(period / step))
    summed = np.cumsum(np.concatenate(([0.0], values)))
    means = (summed[width:] - summed[:-width]) / width
    return grid[width - 1:], means


def settle_time(t, v, period, t_event, tolerance, final=None, relative=True, t_final=None):
    """Time from t_event until v's one-period running mean last leaves the band around its final value
    (by default the mean of the last 4 periods)."""
    grid, means = running_mean(t, v, period)
    if final is None:
        span = t_final or 4 * period
        final = float(np.mean(means[grid >= grid[-1] - span]))
    band = max(tolerance * abs(final) if relative else tolerance, 1e-6)
    after = grid >= t_event
    if not np.any(after):
        raise MeasureError("the event lies after the run")
    outside = np.nonzero(after & (np.abs(means - final) > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(grid) - 1:
        raise MeasureError("never settles inside the run")
    return float(grid[last + 1] - t_event)


def power_envelope(t, v_load, freq, t_from=None):
    """Fundamental power into the load (dBm) over successive whole periods: (period end times, dBm)."""
    period = 1.0 / freq
    start = t[0] if t_from is None else t_from
    ends, powers = [], []
    while start + period <= t[-1] * (1 + 1e-12):
        amplitude = abs(harmonic(t, v_load, freq, start, 1, points_per_cycle=32))
        ends.append(start + period)
        powers.append(10 * math.log10(max(amplitude ** 2 / (2 * R_LOAD), 1e-30) / 1e-3))
        start += period
    if not ends:
        raise MeasureError("the run is shorter than one period")
    return np.array(ends), np.array(powers)


def on_time(t, v_load, freq, t_event, within_db=0.5, final_cycles=FINAL_CYCLES, settled_db=SETTLED_DB):
    """Time from t_event until the output power stays within `within_db` of its final value, and that value.
    The final value is the power over the last final_cycles periods, and the window of as many periods
    before it must agree within settled_db: a run that ends while the output still creeps fails."""
    ends, powers = power_envelope(t, v_load, freq, t_from=t_event)
    if len(powers) < 2 * final_cycles:
        raise MeasureError("the run is too short after the event for two final windows")
    final = pout_dbm(t, v_load, freq, ends[-final_cycles] - 1.0 / freq, final_cycles)
    before = pout_dbm(t, v_load, freq, ends[-2 * final_cycles] - 1.0 / freq, final_cycles)
    if abs(final - before) > settled_db:
        raise MeasureError(f"the last two windows of {final_cycles} periods differ by {final - before:+.3f} dB "
                           f"(at most {settled_db} dB): the run ends before the output settles")
    away = np.nonzero(np.abs(powers - final) > within_db)[0]
    if len(away) and away[-1] >= len(ends) - final_cycles:
        raise MeasureError("the output power is still moving in the final cycles")
    last = away[-1] + 1 if len(away) else 0
    return float(ends[last] - t_event), final


def worst(named):
    """The largest of named ratios: (name, value). Unequal values in any order give the same answer."""
    if not named:
        raise MeasureError("no ratio to judge")
    name = max(named, key=lambda key: (named[key], key))
    if not math.isfinite(named[name]):
        raise MeasureError(f"{name} is not finite")
    return name, named[name]
