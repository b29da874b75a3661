"""The model bench: block simulations at the corner, the model's parameters fitted to them, and the
model's P1dB in Icarus against the whole path's own transistor compression search.

    python3 meas/model.py                      the command bench (signoff runs it in $SIGNOFF_DIR, once a corner)
    python3 meas/model.py defaults RUN FOLDER  a tt run's parameters, with VDD and temperature terms fitted on
                                               four more block runs, into model/sbpa_model_tt.svh
    python3 meas/model.py record RUN FOLDER    the whole path's AM-AM and AM-PM at tt against the model
                                               of RUN (a tt run's folder), simulated in FOLDER

The driver is simulated as a block loaded by the drawn core with its drains held at VDD (tb/model_driver.sp).
The output stage is simulated as a block fed at op/on by a current in parallel with the quiet driver, so it sees
the driver's own output (tb/model_stage.sp), at full power and, on three short levels, at each lower setting
(its share of full power's stage gain, its droop, and the quiescent current of each slice). The turn-on is taken
on the RF path woken at the rated drive by the sequencer's edges (tb/model_wake.sp), the bias's settling on the
same path woken in linear operation, and the power-down current from the power-down bench's deck, all at the
corner. The blocks and these decks run all at once. The model's first-order VDD and temperature terms come from
the typical defaults, where `defaults` fits them on both blocks run again 0.3 V inside the supply range and 30 C
inside the temperature range; at the corner they multiply zero, so they leave every figure of the bench as it
is. The core's input admittance moves with its output swing, which the driver block lacks, so the driver block's
interface voltage is carried over to the path by the two blocks' admittances (interface_in_path). The whole
path's compression deck (tb/compression.sp) runs on its own at full power and at the -6 dB setting, and is never
used in the fit. Exits non-zero when a simulation fails or a figure cannot be computed.
"""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import post  # noqa: E402
import rf  # noqa: E402

ROOT = HERE.parent
TB = ROOT / "tb"
MODEL = ROOT / "model"
DRIVER_DRIVE = TB / "model_driver_drive.spice"
STAGE_DRIVE = TB / "model_stage_drive.spice"
STAGE_LOW_DRIVE = TB / "model_stage_low_drive.spice"
STEP_DRIVE = TB / "model_step_drive.spice"
LOWER_SETTINGS = (2, 1, 0)
STEP_SETTING = 1          # the -6 dB setting, checked against the transistors
# tb/model_wake.sp's sequence, each a 0.2 ns ramp from here: EN 1 ns after a 64 MHz clock edge, FCCNT = 2
WAKE_EN = 2e-9
WAKE_BIAS = WAKE_EN + 15.625e-9 - 1e-9
WAKE_RUN = WAKE_BIAS + 2 * 15.625e-9
READY_DB = 0.5
LINEAR_DBM = -20.0        # the wake in linear operation, as the wake bench's own row runs it
SLOW_FLOOR = 0.003        # shortfall of a twentieth of READY_DB, under which the slow rise is taken as done
NO_FADE = 1e3             # input amplitude (V) for a slow rise that does not fade with the drive
SETTLED_CYCLES = post.SETTLED_CYCLES

# model sweep: available input power, fine steps from the small-signal reference past compression
SWEEP_DBM = np.round(np.arange(-35.0, 10.0001, 0.05), 4)
# Two tones of equal power whose total average input power is 6 dB under the single-tone input P1dB.
TONE_SAMPLES = 256
BACK_OFF_DB = 6.0
VDD_SHIFT = 0.3
TEMP_SHIFT = 30.0


def amplitude_of_dbm(pin_dbm):
    """Peak amplitude across 50 ohm of a wave of pin_dbm: P = a^2 / (2 * 50)."""
    return math.sqrt(2.0 * rf.R_LOAD * 1e-3 * 10 ** (pin_dbm / 10))


def dbm_of_amplitude(amplitude):
    return rf.dbm(amplitude ** 2 / (2.0 * rf.R_LOAD))


# compression laws

def law(x, gain, sat, knee, droop=0.0, corner=1.0):
    """Amplitude law of one block, odd in x: a linear gain that steps down by the share droop (up, where
    droop is negative) around the amplitude corner, compressed by Rapp's law (saturated amplitude sat,
    knee sharpness knee)."""
    x = np.asarray(x, dtype=float)
    linear = gain * x * (1.0 - droop * x * x / (x * x + corner * corner))
    return linear / (1.0 + (np.abs(linear) / sat) ** (2.0 * knee)) ** (0.5 / knee)


def phase_law(x, alpha, beta):
    """Saleh's phase law, degrees: alpha x^2 / (1 + beta x^2)."""
    x = np.asarray(x, dtype=float)
    return alpha * x * x / (1.0 + beta * x * x)


def _error_db(params, x, y, gain):
    sat, knee, droop, corner = params
    return 20.0 * np.log10(law(x, gain, sat, knee, droop, corner) / y)


def fit_law(x, y, droop=True, iterations=200):
    """Fit law() to measured amplitudes y(x), the lowest level first.

    The gain is the lowest level's ratio. sat, knee (and droop, corner when droop is True) are found by
    Levenberg-Marquardt on the error in dB, from a few fixed starting points, every step bounded.
    Returns a dict of the parameters and the worst error in dB.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 4 or np.any(x <= 0) or np.any(y <= 0) or np.any(np.diff(x) <= 0):
        raise rf.MeasureError("a law needs four or more levels of rising, positive amplitude")
    gain = y[0] / x[0]
    compressed = gain * x[-1] / y[-1]
    if compressed < 10 ** (1.0 / 20):
        raise rf.MeasureError(f"the top level is compressed only {20 * math.log10(compressed):.2f} dB: no saturation to fit")
    free = [0, 1, 2, 3] if droop else [0, 1]
    low = np.array([0.5 * y[-1], 0.3, -0.5, 0.05 * x[-1]])
    high = np.array([20.0 * y[-1], 12.0, 0.5, 2.0 * x[-1]])
    best = None
    for sat_start in (1.1, 1.5, 2.5):
        for knee_start in (1.0, 3.0):
            for droop_start, corner_start in (((0.02, 0.1), (0.02, 0.4), (-0.02, 0.4)) if droop else ((0.0, 1.0),)):
                params = np.array([sat_start * y[-1], knee_start, droop_start, corner_start * x[-1]])
                params = _levenberg_marquardt(params, free, low, high, x, y, gain, iterations)
                worst = float(np.max(np.abs(_error_db(params, x, y, gain))))
                cost = float(np.sum(_error_db(params, x, y, gain) ** 2))
                if best is None or cost < best[0]:
                    best = (cost, worst, params)
    _, worst, params = best
    sat, knee, droop_share, corner = params
    return {"gain": gain, "sat": sat, "knee": knee, "droop": droop_share if droop else 0.0,
            "corner": corner if droop else 1.0, "worst_db": worst}


def _levenberg_marquardt(params, free, low, high, x, y, gain, iterations):
    damping = 1e-2
    residual = _error_db(params, x, y, gain)
    cost = float(np.sum(residual ** 2))
    for _ in range(iterations):
        jacobian = np.zeros((len(x), len(free)))
        for column, k in enumerate(free):
            step = 1e-6 * max(abs(params[k]), 1e-3)
            moved = params.copy()
            moved[k] += step
            jacobian[:, column] = (_error_db(moved, x, y, gain) - residual) / step
        normal = jacobian.T @ jacobian
        change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
        trial = params.copy()
        trial[free] = np.clip(params[free] + change, low[free], high[free])
        trial_residual = _error_db(trial, x, y, gain)
        trial_cost = float(np.sum(trial_residual ** 2))
        if trial_cost < cost:
            improvement = cost - trial_cost
            params, residual, cost = trial, trial_residual, trial_cost
            damping = max(damping / 3, 1e-9)
            if improvement < 1e-12:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    return params


def fit_phase(x, degrees, steps=400):
    """Saleh's phase law through measured phase shifts (degrees against the lowest level): alpha by
    linear least squares for each beta on a fixed logarithmic grid, the best pair kept. The grid
    spans saturation amplitudes from a tenth to ten times the top level; beta = 0 is a parabola."""
    x, degrees = np.asarray(x, dtype=float), np.asarray(degrees, dtype=float)
    squares = x * x
    best = None
    for beta in np.concatenate(([0.0], np.logspace(-2, 2, steps) / squares[-1])):
        shape = squares / (1.0 + beta * squares)
        alpha = float(np.sum(shape * degrees) / np.sum(shape * shape))
        cost = float(np.sum((alpha * shape - degrees) ** 2))
        if best is None or cost < best[0]:
            best = (cost, alpha, float(beta))
    return {"alpha": best[1], "beta": best[2]}


def fit_current(amplitudes, currents):
    """The supply current's rise with the output amplitude: linear and square terms by least squares,
    the constant left to the quiescent currents."""
    a = np.asarray(amplitudes, dtype=float)
    (_, linear, square), *_ = np.linalg.lstsq(np.column_stack((np.ones_like(a), a, a * a)), np.asarray(currents, dtype=float), rcond=None)
    return float(linear), float(square)


def turn_on(t, envelope, t_event, final):
    """Delay and time constant of a rising envelope from t_event: the exponential through its 50 % and
    95 % crossings, 1 - exp(-(t - t_event - delay) / tau) after the delay."""
    half = rf.crossing(t, envelope, 0.5 * final, after=t_event)
    most = rf.crossing(t, envelope, 0.95 * final, after=half)
    tau = (most - half) / math.log(10.0)
    delay = half - t_event - tau * math.log(2.0)
    if tau <= 0 or delay < 0:
        raise rf.MeasureError(f"turn-on delay {delay:.3g} s and time constant {tau:.3g} s are not physical")
    return delay, tau


def slow_rise(t, ratio, since, tau=None):
    """Share and time constant of the output's slow rise as the bias settles: 1 - ratio = share exp(-t / tau), t
    from bias_on, by least squares on the logarithm over the points from since (after the driver's turn-on)
    until the shortfall first falls under SLOW_FLOOR; with tau given, the share alone. Fewer than four such
    points: no slow rise (share 0, tau 1 ns)."""
    t, ratio = np.asarray(t, dtype=float), np.asarray(ratio, dtype=float)
    after = np.nonzero(t >= since)[0]
    shortfall = 1.0 - ratio[after]
    done = np.nonzero(shortfall < SLOW_FLOOR)[0]
    use = after[:done[0]] if len(done) else after
    if len(use) < 4:
        return 0.0, 1e-9
    if tau is not None:
        return float(math.exp(np.mean(np.log(1.0 - ratio[use]) + t[use] / tau))), float(tau)
    slope, intercept = np.polyfit(t[use], np.log(1.0 - ratio[use]), 1)
    if slope >= 0:
        raise rf.MeasureError("the output's shortfall after the turn-on does not fall")
    return float(math.exp(intercept)), float(-1.0 / slope)


def slow_fade(share_low, share_high, a_low, a_high):
    """The slow rise's share at no drive and the input amplitude at which it halves, from its shares at two
    drives a_low < a_high: share(a) = share_0 / (1 + (a / a_fade)^2). A share that does not fall with the drive
    gives no fade (a_fade = NO_FADE); one that falls further than the law allows gives the steepest it can."""
    if share_low <= 0 or share_high >= share_low:
        return share_low, NO_FADE
    ratio = min(share_low / share_high if share_high > 0 else math.inf, 0.99 * (a_high / a_low) ** 2)
    fade_squared = (a_high ** 2 - ratio * a_low ** 2) / (ratio - 1.0)
    return share_low * (1.0 + a_low ** 2 / fade_squared), math.sqrt(fade_squared)


def fit_setting(a_if, a_out, law_of_full):
    """A lower setting's output stage law: its gain from the lowest level, as a share of full power's, then its
    droop and droop corner by Levenberg-Marquardt on the error in dB, with full power's saturated swing and knee
    held. Returns the share, droop, corner and the worst error in dB."""
    x, y = np.asarray(a_if, dtype=float), np.asarray(a_out, dtype=float)
    if len(x) < 3 or np.any(x <= 0) or np.any(y <= 0) or np.any(np.diff(x) <= 0):
        raise rf.MeasureError("a lower setting's stage block needs three levels of rising, positive swing")
    gain = y[0] / x[0]
    low = np.array([0.0, 0.0, -1.5, 0.05 * x[-1]])
    high = np.array([np.inf, np.inf, 0.5, 4.0 * x[-1]])
    best = None
    for droop_start, corner_start in ((law_of_full["droop"], law_of_full["corner"]), (-0.3, 0.5 * x[-1]), (-0.3, x[-1])):
        start = np.array([law_of_full["sat"], law_of_full["knee"], droop_start, min(max(corner_start, low[3]), high[3])])
        params = _levenberg_marquardt(start, [2, 3], low, high, x, y, gain, 200)
        cost = float(np.sum(_error_db(params, x, y, gain) ** 2))
        if best is None or cost < best[0]:
            best = (cost, params)
    params = best[1]
    worst = float(np.max(np.abs(_error_db(params, x, y, gain))))
    return gain / law_of_full["gain"], float(params[2]), float(params[3]), worst


def slice_currents(quiescent):
    """Each switched slice's quiescent current from the settings' quiescent currents, keyed by pwr."""
    return {f"iq_slice{number}": quiescent[number] - quiescent[number - 1] for number in (1, 2, 3)}


def model_p1db(pins, amplitudes, currents, vdd):
    """The model's P1dB from its fine sweep, by meas/rf.py's compression (reference at the lowest level)."""
    levels = [{"pin_dbm": pin, "pout_dbm": dbm_of_amplitude(a), "pdc_w": vdd * i}
              for pin, a, i in zip(pins, amplitudes, currents)]
    return rf.compression(levels)


def two_tone_envelope(total_dbm, samples=TONE_SAMPLES):
    """Signed envelope over one beat period of two equal tones whose total average power is total_dbm:
    2 a cos(theta), a the amplitude of each tone."""
    tone = amplitude_of_dbm(total_dbm - 10 * math.log10(2.0))
    theta = 2 * np.pi * np.arange(samples) / samples
    return 2.0 * tone * np.cos(theta)


def im3_dbc(envelope_out, phase_deg=None):
    """Third-order intermodulation against either tone, from the output envelope over one beat period
    (the signed amplitude, and its phase shift in degrees when the model has one)."""
    out = np.asarray(envelope_out, dtype=complex)
    if phase_deg is not None:
        out = out * np.exp(1j * np.radians(np.asarray(phase_deg, dtype=float)))
    samples = len(out)
    theta = 2 * np.pi * np.arange(samples) / samples
    first = abs(2.0 / samples * np.sum(out * np.cos(theta)))
    third = abs(2.0 / samples * np.sum(out * np.cos(3 * theta)))
    if first <= 0 or third <= 0:
        raise rf.MeasureError("no tone or no third-order product in the two-tone envelope")
    return 20 * math.log10(third / first)


# simulations

# block measurements

def level_windows(drive):
    """(start, end) of the measured cycles at the end of each level of a schedule."""
    ends = [drive["t_first"] + (k + 1) * drive["t_level"] for k in range(len(drive["levels"]))]
    return [(end - SETTLED_CYCLES / drive["f0"], end) for end in ends]


def fundamental(t, v, drive, window):
    return rf.harmonic(t, v, drive["f0"], window[0], SETTLED_CYCLES)


def differential(wave, positive, negative):
    return post.column(wave, positive) - post.column(wave, negative)


def driver_block(wave, drive):
    """Per level: input amplitude, the interface at op/on (complex, against the source) and the core's
    input admittance there; the supply current before drv_on and at the first level. The turn-on is taken
    on the woken RF path instead (wake_path)."""
    t = wave["time"]
    interface = differential(wave, "v(op)", "v(on)")
    core = differential(wave, "i(vcop)", "i(vcon)") / 2
    current = -(post.column(wave, "i(vvdd)") + post.column(wave, "i(vdrain)"))
    source = np.sin(2 * np.pi * drive["f0"] * t)
    windows = level_windows(drive)
    found = {"a_in": [], "v_if": [], "y_core": []}
    for pin, window in zip(drive["levels"], windows):
        response = fundamental(t, interface, drive, window)
        found["a_in"].append(amplitude_of_dbm(pin))
        found["v_if"].append(response / fundamental(t, source, drive, window))
        found["y_core"].append(fundamental(t, core, drive, window) / response)

    off = rf.mean(t, current, t[0], drive["t_on"])
    on = rf.mean(t, current, *windows[0])
    return found, {"idd_bias": off, "idd_drv": on - off}


def stage_block(wave, drive):
    """Per level: the interface amplitude at op/on, output amplitude, output phase against the
    interface, the VDD current, and at op/on the core's input admittance and the whole admittance the
    injected current sees (the schedule's available power with r_avail across it)."""
    t = wave["time"]
    interface = differential(wave, "v(op)", "v(on)")
    core = differential(wave, "i(vcop)", "i(vcon)") / 2
    out = post.column(wave, "rfout")
    current = -post.column(wave, "i(vvdd)")
    source = np.sin(2 * np.pi * drive["f0"] * t)
    found = {"a_if": [], "a_out": [], "phase_deg": [], "idd": [], "y_core": [], "y_total": []}
    for pin, window in zip(drive["levels"], level_windows(drive)):
        drive_in, response = fundamental(t, interface, drive, window), fundamental(t, out, drive, window)
        injected = math.sqrt(8e-3 * drive["r_avail"] * 10 ** (pin / 10)) / drive["r_avail"]
        found["a_if"].append(abs(drive_in))
        found["a_out"].append(abs(response))
        found["phase_deg"].append(math.degrees(np.angle(response / drive_in)))
        found["idd"].append(rf.mean(t, current, *window))
        found["y_core"].append(fundamental(t, core, drive, window) / drive_in)
        # the current source draws from op, so the network takes its negative
        found["y_total"].append(-injected * fundamental(t, source, drive, window) / drive_in)
    return found


def interpolate(amplitudes, values, at):
    """Complex values against amplitude, interpolated on the logarithm of the amplitude (held at the ends)."""
    scale, points = np.log(np.asarray(amplitudes)), np.log(np.abs(at))
    values = np.asarray(values)
    return np.interp(points, scale, values.real) + 1j * np.interp(points, scale, values.imag)


def interface_in_path(driver, stage, rounds=4):
    """The driver's interface voltage once the core's input has its output swing.

    The driver block's core has its drains held at VDD. With its output swing the core's input
    admittance moves by delta = Y_sw - Y_ns, which the stage block measures (Y_sw, at the interface
    amplitude of the path) against the driver block (Y_ns, at its own). The driver's current into op/on
    stays, so the voltage scales by Y / (Y + delta), Y being the driver block's whole admittance at
    op/on: the stage block's, less its core's, plus the driver block's core's. The amplitude the
    correction is read at is found by a few fixed rounds.
    """
    v_block = np.asarray(driver["v_if"])
    y_ns = np.asarray(driver["y_core"])
    voltage = v_block
    for _ in range(rounds):
        y_sw = interpolate(stage["a_if"], stage["y_core"], voltage)
        y_block = interpolate(stage["a_if"], stage["y_total"], v_block) - interpolate(stage["a_if"], stage["y_core"], v_block) + y_ns
        voltage = v_block * y_block / (y_block + y_sw - y_ns)
    return voltage


def envelope_of(t, v, f0, starts):
    """Fundamental amplitude over one-period windows from each of starts."""
    return np.array([abs(rf.harmonic(t, v, f0, start, 1, points_per_cycle=32)) for start in starts])


def wake_path(rated, linear, f0):
    """The RF path's wake: the interface's delay and time constant at op/on from drv_on at the rated drive; the
    output's slow rise from bias_on after them in linear operation, where the bias's settling shows whole, and its
    share at the rated drive on the same time constant, which give the share's fade with the drive; and the time
    from EN until the output stays within READY_DB of its final power at each drive (ns). Envelopes are taken over
    one-period windows every eighth of a period; finals over the last eight."""
    en, bias, run = (edge + 0.1e-9 for edge in (WAKE_EN, WAKE_BIAS, WAKE_RUN))
    period = 1.0 / f0

    def windows(wave):
        t = wave["time"]
        starts = np.arange(run - 2 * period, t[-1] - period, period / 8)
        return t, starts, starts + period / 2, starts >= t[-1] - 9 * period

    def output(wave):
        t, starts, middles, last = windows(wave)
        envelope = envelope_of(t, post.column(wave, "rfout"), f0, starts)
        return middles - bias, envelope / np.mean(envelope[last])

    t, starts, middles, last = windows(rated)
    interface = envelope_of(t, differential(rated, "v(op)", "v(on)"), f0, starts)
    delay, tau = turn_on(middles, interface, run, float(np.mean(interface[last])))
    since = run - bias + delay + 5 * tau
    share, tau_slow = slow_rise(*output(linear), since)
    rated_share, _ = slow_rise(*output(rated), since, tau_slow)
    share, fade = slow_fade(share, rated_share, amplitude_of_dbm(LINEAR_DBM), amplitude_of_dbm(post.RATED_DBM))
    on = [rf.on_time(wave["time"], post.column(wave, "rfout"), f0, en, within_db=READY_DB)[0] * 1e9 for wave in (rated, linear)]
    return {"delay_drv": delay * 1e9, "tau_drv": tau * 1e9, "slow_share": share, "tau_slow": tau_slow * 1e9,
            "slow_fade": fade}, on


def relative_phase(degrees):
    """Phases against the lowest level's, wrapped to +-180 degrees."""
    degrees = np.asarray(degrees, dtype=float)
    return (degrees - degrees[0] + 180.0) % 360.0 - 180.0


# parameters and the model in Icarus

# macro of the model's defaults for each parameter, in the order they are written
MACROS = {
    "gain_drv": "SBPA_GAIN_DRV", "sat_drv": "SBPA_SAT_DRV", "knee_drv": "SBPA_KNEE_DRV",
    "droop_drv": "SBPA_DROOP_DRV", "corner_drv": "SBPA_CORNER_DRV",
    "phase_alpha_drv": "SBPA_PHASE_ALPHA_DRV", "phase_beta_drv": "SBPA_PHASE_BETA_DRV",
    "gain_stage": "SBPA_GAIN_STAGE", "sat_stage": "SBPA_SAT_STAGE", "knee_stage": "SBPA_KNEE_STAGE",
    "droop_stage": "SBPA_DROOP_STAGE", "corner_stage": "SBPA_CORNER_STAGE",
    "phase_alpha_stage": "SBPA_PHASE_ALPHA_STAGE", "phase_beta_stage": "SBPA_PHASE_BETA_STAGE",
    "share_pwr2": "SBPA_SHARE_PWR2", "droop_pwr2": "SBPA_DROOP_PWR2", "corner_pwr2": "SBPA_CORNER_PWR2",
    "share_pwr1": "SBPA_SHARE_PWR1", "droop_pwr1": "SBPA_DROOP_PWR1", "corner_pwr1": "SBPA_CORNER_PWR1",
    "share_pwr0": "SBPA_SHARE_PWR0", "droop_pwr0": "SBPA_DROOP_PWR0", "corner_pwr0": "SBPA_CORNER_PWR0",
    "idd_bias": "SBPA_IDD_BIAS", "idd_drv": "SBPA_IDD_DRV", "idd_linear": "SBPA_IDD_LINEAR",
    "idd_square": "SBPA_IDD_SQUARE", "iq_slice1": "SBPA_IQ_SLICE1", "iq_slice2": "SBPA_IQ_SLICE2",
    "iq_slice3": "SBPA_IQ_SLICE3", "idd_off": "SBPA_IDD_OFF",
    "delay_drv": "SBPA_DELAY_DRV", "tau_drv": "SBPA_TAU_DRV", "slow_share": "SBPA_SLOW_SHARE", "tau_slow": "SBPA_TAU_SLOW",
    "slow_fade": "SBPA_SLOW_FADE",
    "vdd_fit": "SBPA_VDD_FIT", "temp_fit": "SBPA_TEMP_FIT",
    "gain_drv_per_volt": "SBPA_GAIN_DRV_PER_VOLT", "sat_drv_per_volt": "SBPA_SAT_DRV_PER_VOLT",
    "gain_stage_per_volt": "SBPA_GAIN_STAGE_PER_VOLT", "sat_stage_per_volt": "SBPA_SAT_STAGE_PER_VOLT",
    "gain_drv_per_kelvin": "SBPA_GAIN_DRV_PER_KELVIN", "sat_drv_per_kelvin": "SBPA_SAT_DRV_PER_KELVIN",
    "gain_stage_per_kelvin": "SBPA_GAIN_STAGE_PER_KELVIN", "sat_stage_per_kelvin": "SBPA_SAT_STAGE_PER_KELVIN",
}
PARAMETER_FILE = "sbpa_model_params.svh"


SLOPES = ("gain_drv_per_volt", "sat_drv_per_volt", "gain_stage_per_volt", "sat_stage_per_volt",
          "gain_drv_per_kelvin", "sat_drv_per_kelvin", "gain_stage_per_kelvin", "sat_stage_per_kelvin")


def fit_parameters(driver, stage, driver_figures, vdd, temp, slopes):
    """The model's parameters from the two blocks' levels at full power, with the VDD and temperature terms
    given; the settings, turn-on and power-down terms are added by the caller."""
    voltage = interface_in_path(driver, stage)
    drive_law = fit_law(driver["a_in"], np.abs(voltage))
    stage_law = fit_law(stage["a_if"], stage["a_out"])
    drive_phase = fit_phase(driver["a_in"], relative_phase(np.degrees(np.angle(voltage))))
    stage_phase = fit_phase(stage["a_if"], relative_phase(stage["phase_deg"]))
    linear, square = fit_current(stage["a_out"], stage["idd"])
    parameters = {}
    for block, amplitude, phase in (("drv", drive_law, drive_phase), ("stage", stage_law, stage_phase)):
        for key in ("gain", "sat", "knee", "droop", "corner"):
            parameters[f"{key}_{block}"] = amplitude[key]
        parameters[f"phase_alpha_{block}"] = phase["alpha"]
        parameters[f"phase_beta_{block}"] = phase["beta"]
    parameters |= {"idd_bias": driver_figures["idd_bias"], "idd_drv": driver_figures["idd_drv"],
                   "idd_linear": linear, "idd_square": square, "vdd_fit": vdd, "temp_fit": temp}
    parameters |= {name: slopes[name] for name in SLOPES}
    moved = 20 * np.log10(np.abs(voltage / np.asarray(driver["v_if"])))
    fits = {"fit_drv_worst_db": drive_law["worst_db"], "fit_stage_worst_db": stage_law["worst_db"],
            "swing_correction_db": float(moved[0]), "swing_correction_top_db": float(moved[-1])}
    return parameters, fits, stage_law


def fit_slopes(driver, stage, shifted, shift, heated, temp_shift):
    """The first-order change of each block's gain and saturated amplitude with VDD from a second pair of
    block runs shift volts away, and with temperature from a third pair temp_shift kelvin away."""
    laws = {}
    for name, pair in (("nominal", {"driver": driver, "stage": stage}), ("shifted", shifted), ("heated", heated)):
        laws[name] = (fit_law(pair["driver"]["a_in"], np.abs(interface_in_path(pair["driver"], pair["stage"]))),
                      fit_law(pair["stage"]["a_if"], pair["stage"]["a_out"]))
    found = {}
    for moved, step, unit in (("shifted", shift, "volt"), ("heated", temp_shift, "kelvin")):
        for index, block in ((0, "drv"), (1, "stage")):
            for key in ("gain", "sat"):
                found[f"{key}_{block}_per_{unit}"] = (laws[moved][index][key] / laws["nominal"][index][key] - 1) / step
    return found


def default_slopes(path=None):
    """The VDD and temperature terms of the committed typical defaults."""
    path = path or DEFAULTS
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise rf.MeasureError(f"cannot read the model's defaults: {error}") from None
    found = {}
    for name in SLOPES:
        match = re.search(rf"`define {MACROS[name]}\s+(\S+)", text)
        if not match:
            raise rf.MeasureError(f"{path} has no {MACROS[name]}")
        found[name] = float(match[1])
    return found


def parameter_text(parameters, first_line):
    lines = [first_line, "`define SBPA_MODEL_PARAMETERS"]
    lines += [f"`define {MACROS[name]} {parameters[name]:.6g}" for name in MACROS]
    return "\n".join(lines) + "\n"


def run_model(folder, parameter_file, drives, vdd, temp, setting=3):
    """The model in Icarus through model/sbpa_model_sweep.sv at pwr = setting: a_out, idd and phase_deg for each
    drive, and wake_ns from EN to ready at the first drive, on tb/model_wake.sp's sequence."""
    where = Path(folder).resolve() / "icarus"
    where.mkdir(parents=True, exist_ok=True)
    np.savetxt(where / "drive.txt", np.asarray(drives, dtype=float), fmt="%.9e")
    compile_line = ["iverilog", "-g2012", "-I", str(MODEL), "-o", str(where / "sweep.vvp"), str(Path(parameter_file).resolve()),
                    str(MODEL / "sbpa_model.sv"), str(MODEL / "sbpa_model_sweep.sv")]
    run_line = ["vvp", "-n", str(where / "sweep.vvp"), f"+drive={where / 'drive.txt'}", f"+out={where / 'out.txt'}",
                f"+vdd={vdd}", f"+temp={temp}", f"+pwr={setting}",
                f"+bias={(WAKE_BIAS - WAKE_EN) * 1e9:.6f}", f"+run={(WAKE_RUN - WAKE_EN) * 1e9:.6f}"]
    for line in (compile_line, run_line):
        done = subprocess.run(line, cwd=where, capture_output=True, text=True)
        (where / f"{line[0]}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or re.search(r"(?im)^\s*error|error:", done.stdout + done.stderr):
            raise rf.MeasureError(f"{line[0]} failed; see {where / (line[0] + '.log')}")
    try:
        found = np.loadtxt(where / "out.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise rf.MeasureError(f"the model wrote no sweep: {error}") from None
    if found.shape != (len(drives), 4) or not np.all(np.isfinite(found)):
        raise rf.MeasureError(f"the model's sweep has {found.shape[0]} rows for {len(drives)} drives, or a value that is not finite")
    wake = re.search(r"(?m)^wake_ns = (\S+)$", (where / "vvp.log").read_text())
    if not wake:
        raise rf.MeasureError(f"the model's sweep printed no wake; see {where / 'vvp.log'}")
    return {"a_out": found[:, 1], "idd": found[:, 2], "phase_deg": found[:, 3], "wake_ns": float(wake[1])}


def model_figures(folder, parameter_file, vdd, temp):
    """The model's P1dB on the fine sweep, and its IM3 with two tones whose total average input power is
    6 dB under the single-tone input P1dB."""
    sweep = np.array([amplitude_of_dbm(pin) for pin in SWEEP_DBM])
    # a first pass finds the input P1dB, which places the two tones of the second
    swept = run_model(folder, parameter_file, sweep, vdd, temp)
    found = model_p1db(SWEEP_DBM, swept["a_out"], swept["idd"], vdd)
    tones = run_model(folder, parameter_file, two_tone_envelope(found["pin1db_dbm"] - BACK_OFF_DB), vdd, temp)
    found["im3_dbc"] = im3_dbc(tones["a_out"], tones["phase_deg"])
    found["im3_am_only_dbc"] = im3_dbc(tones["a_out"])
    rated = run_model(folder, parameter_file, [amplitude_of_dbm(post.RATED_DBM)], vdd, temp)
    step = run_model(folder, parameter_file, [amplitude_of_dbm(post.RATED_DBM)], vdd, temp, STEP_SETTING)
    found["wake_ns"] = rated["wake_ns"]
    found["wake_linear_ns"] = run_model(folder, parameter_file, [amplitude_of_dbm(LINEAR_DBM)], vdd, temp)["wake_ns"]
    found["pout_rated_dbm"] = dbm_of_amplitude(rated["a_out"][0])
    found["pout_step_dbm"] = dbm_of_amplitude(step["a_out"][0])
    return found


def logic_cells():
    """The kit's sky130_fd_sc_hd netlist, which the power-down deck needs for the sequencer."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if "PDK_ROOT" not in os.environ or not path.is_file():
        raise rf.MeasureError(f"no sky130_fd_sc_hd netlist at {path}: PDK_ROOT must name the kit")
    return path


def powerdown_current(log):
    """The power-down deck's total (VDD, VDIG and IREF) in A, from its .meas line."""
    found = re.search(r"(?im)^idd_ua\s*=\s*(\S+)", log)
    if not found:
        raise rf.MeasureError("the power-down deck printed no idd_ua")
    return float(found[1]) * 1e-6


def block_runs(folder, supplies):
    """Every simulation of the bench at the corner, all at once, so that the bench ends with its longest run
    (on eight cores, twelve compression runs side by side gave the same runs an hour as eight did): waves by
    name, and the power-down deck's log."""
    runs = {
        "driver": (TB / "model_driver.sp", "the driver block", None, None),
        "stage": (TB / "model_stage.sp", "the output stage block", None, None),
        "compression": (TB / "compression.sp", "the whole path's compression search", None, None),
        "powerdown": (TB / "powerdown.sp", "the power-down deck", None, None),
    }
    for setting in LOWER_SETTINGS:
        runs[f"stage_pwr{setting}"] = (TB / "model_stage.sp", f"the output stage block at pwr = {setting}", STAGE_LOW_DRIVE, {"setting": str(setting)})
    sequence = {"t_en": f"{WAKE_EN:.6g}", "t_bias": f"{WAKE_BIAS:.6g}", "t_run": f"{WAKE_RUN:.6g}"}
    runs["wake"] = (TB / "model_wake.sp", "the RF path woken at the rated drive", None, sequence)
    runs["wake_linear"] = (TB / "model_wake.sp", "the RF path woken in linear operation", None,
                           sequence | {"pin": f"{LINEAR_DBM:g}"})
    runs[f"step_pwr{STEP_SETTING}"] = (TB / "compression.sp", f"the whole path at pwr = {STEP_SETTING}", STEP_DRIVE, {"setting": str(STEP_SETTING)})

    def one(name):
        deck, what, schedule, params = runs[name]
        text = post.corner_deck(deck, supplies, f"sbpa model: {what}", schedule, params=params)
        if name == "powerdown":
            # a command bench's netlist holds the project's cells only, so the sequencer's come from the kit
            text = text.replace(f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
                                f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n.include "{logic_cells()}"', 1)
        return post.simulate(folder, name, text, wave=name != "powerdown")

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(one, name) for name in runs}
        return {name: future.result() for name, future in futures.items()}


def bench(folder):
    supplies = post.supplies_from_env()
    vdd = supplies["vvdd"]
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise rf.MeasureError("SIGNOFF_TEMP is not a temperature: the parameters need the corner's") from None

    waves = block_runs(folder, supplies)
    driver_drive, stage_drive = post.schedule(DRIVER_DRIVE), post.schedule(STAGE_DRIVE)
    driver, driver_figures = driver_block(waves["driver"], driver_drive)
    stage = stage_block(waves["stage"], stage_drive)
    parameters, fits, stage_law = fit_parameters(driver, stage, driver_figures, vdd, temp, default_slopes())

    # lower settings, turn-on and power-down
    low_drive = post.schedule(STAGE_LOW_DRIVE)
    quiescent = {3: stage["idd"][0]}
    for setting in LOWER_SETTINGS:
        low = stage_block(waves[f"stage_pwr{setting}"], low_drive)
        share, droop, corner, fits[f"fit_stage_pwr{setting}_worst_db"] = fit_setting(low["a_if"], low["a_out"], stage_law)
        parameters |= {f"share_pwr{setting}": share, f"droop_pwr{setting}": droop, f"corner_pwr{setting}": corner}
        quiescent[setting] = low["idd"][0]
    parameters |= slice_currents(quiescent)
    turn, (wake_transistors, wake_linear_transistors) = wake_path(waves["wake"], waves["wake_linear"], driver_drive["f0"])
    parameters |= turn | {"idd_off": powerdown_current(waves["powerdown"])}

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    parameter_file = folder / PARAMETER_FILE
    parameter_file.write_text(parameter_text(parameters, f"// Fitted by meas/model.py at {corner}, {vdd} V, {temp} C."))
    modelled = model_figures(folder, parameter_file, vdd, temp)

    levels = post.levels_of(waves["compression"], post.schedule(), supplies)
    transistors = rf.compression(levels)
    step = post.at_level(post.levels_of(waves[f"step_pwr{STEP_SETTING}"], post.schedule(STEP_DRIVE), supplies), post.RATED_DBM, "pout_dbm")
    record = {"driver": driver, "stage": stage, "transistors": levels, "parameters": parameters}
    (folder / "blocks.json").write_text(json.dumps(record, indent=1, default=lambda value: [value.real, value.imag]) + "\n")
    figures = {"p1db_error_db": modelled["p1db_dbm"] - transistors["p1db_dbm"], "p1db_dbm": modelled["p1db_dbm"],
               "p1db_transistor_dbm": transistors["p1db_dbm"], "im3_dbc": modelled["im3_dbc"],
               "im3_am_only_dbc": modelled["im3_am_only_dbc"], "gain_db": modelled["gain_db"],
               "gain_transistor_db": transistors["gain_db"], "pin1db_dbm": modelled["pin1db_dbm"],
               "pin1db_transistor_dbm": transistors["pin1db_dbm"],
               "step_error_db": modelled["pout_step_dbm"] - step, "pout_step_dbm": modelled["pout_step_dbm"],
               "pout_step_transistor_dbm": step, "pout_rated_dbm": modelled["pout_rated_dbm"],
               "wake_error_ns": modelled["wake_ns"] - wake_transistors, "wake_ns": modelled["wake_ns"],
               "wake_transistor_ns": wake_transistors, "wake_linear_error_ns": modelled["wake_linear_ns"] - wake_linear_transistors,
               "wake_linear_ns": modelled["wake_linear_ns"], "wake_linear_transistor_ns": wake_linear_transistors,
               "idd_off_ua": 1e6 * parameters["idd_off"]}
    post.emit(figures | fits | parameters)


# the typical corner's defaults, and the longer record

DEFAULTS = MODEL / "sbpa_model_tt.svh"
RECORD_LEVELS = ((-35, -30, -20, -15, -10, -7, -5, -4), (-35, -30, -3, -2, -1, 0, 1, 2), (-35, -30, 3, 4, 5, 6, 8, 10))


def block_json(value):
    """A block record read back from blocks.json: complex values stored as [real, imag] pairs."""
    if isinstance(value, list) and value and all(isinstance(item, list) and len(item) == 2 for item in value):
        return np.array([complex(*item) for item in value])
    if isinstance(value, list):
        return np.array(value, dtype=float)
    return value


def defaults(run, folder):
    """A tt run's fitted parameters into the model's defaults, with the VDD and temperature terms fitted on
    both blocks run again in folder, 0.3 V and 30 C inside the ranges."""
    run, folder = Path(run).resolve(), Path(folder).resolve()
    found = run / PARAMETER_FILE
    try:
        lines = found.read_text().split("\n")
        blocks = json.loads((run / "blocks.json").read_text())
    except (OSError, ValueError) as error:
        raise rf.MeasureError(f"no parameters or blocks in {run}: {error}") from None
    if "at tt," not in lines[0]:
        raise rf.MeasureError(f"{found} was not fitted at tt: {lines[0]}")
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(run / "header.spice"), str(run / "cells.spice")
    supplies = header_params(run / "header.spice")
    vdd = supplies["vvdd"]
    temp = float(re.search(r"SBPA_TEMP_FIT\s+(\S+)", found.read_text())[1])
    driver = {key: block_json(value) for key, value in blocks["driver"].items()}
    stage = {key: block_json(value) for key, value in blocks["stage"].items()}
    driver_drive, stage_drive = post.schedule(DRIVER_DRIVE), post.schedule(STAGE_DRIVE)
    shift = VDD_SHIFT if vdd < 3.45 else -VDD_SHIFT
    moved = supplies | {"vvdd": round(vdd + shift, 6)}
    shifted = {"driver": driver_block(post.simulate(folder, "driver_vdd", post.corner_deck(TB / "model_driver.sp", moved, f"sbpa model: the driver block at {moved['vvdd']} V")), driver_drive)[0],
               "stage": stage_block(post.simulate(folder, "stage_vdd", post.corner_deck(TB / "model_stage.sp", moved, f"sbpa model: the output stage block at {moved['vvdd']} V")), stage_drive)}
    temp_shift = -TEMP_SHIFT if temp > 22.5 else TEMP_SHIFT
    warmed = round(temp + temp_shift, 3)
    heated = {"driver": driver_block(post.simulate(folder, "driver_temp", post.corner_deck(TB / "model_driver.sp", supplies, f"sbpa model: the driver block at {warmed} C", temp=warmed)), driver_drive)[0],
              "stage": stage_block(post.simulate(folder, "stage_temp", post.corner_deck(TB / "model_stage.sp", supplies, f"sbpa model: the output stage block at {warmed} C", temp=warmed)), stage_drive)}
    slopes = fit_slopes(driver, stage, shifted, shift, heated, temp_shift)
    text = [f"// Generated by `make model-defaults` (meas/model.py defaults) from the model bench's tt run and four"
            f" block runs at {moved['vvdd']} V and {warmed} C; do not edit."]
    for line in lines[1:]:
        match = re.match(r"`define (\w+) ", line)
        name = next((key for key, macro in MACROS.items() if match and macro == match[1]), None)
        text.append(f"`define {MACROS[name]} {slopes[name]:.6g}" if name in slopes else line)
    DEFAULTS.write_text("\n".join(text))


def header_params(header):
    """vdd and vdig of a run's header (.param lines)."""
    found = dict(re.findall(r"(?im)^\.param\s+(vdd|vdig)\s*=\s*([0-9.]+)", Path(header).read_text()))
    if set(found) != {"vdd", "vdig"}:
        raise rf.MeasureError(f"{header} has no .param vdd and vdig")
    return {"vvdd": float(found["vdd"]), "vvdig": float(found["vdig"])}


def record(run, folder):
    """The whole path's AM-AM and AM-PM at the run's corner on three stepped transients (24 levels, each
    with its own -35 dBm reference), against the model fitted in that run: doc/model_sweep.md and
    doc/model_tt.png."""
    run, folder = Path(run).resolve(), Path(folder).resolve()
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(run / "header.spice"), str(run / "cells.spice")
    supplies = header_params(run / "header.spice")
    fitted = (run / PARAMETER_FILE).read_text()
    corner = fitted.split("\n")[0]
    temp = float(re.search(r"SBPA_TEMP_FIT\s+(\S+)", fitted)[1])
    measured = []
    for k, levels in enumerate(RECORD_LEVELS):
        schedule = post.write_schedule(folder / f"record_drive_{k}.spice", f"record schedule {k}", levels)
        drive = post.schedule(schedule)
        wave = post.simulate(folder, f"record_{k}", post.corner_deck(TB / "compression.sp", supplies, f"sbpa model record {k}", schedule))
        t, out = wave["time"], post.column(wave, "rfout")
        source = np.sin(2 * np.pi * drive["f0"] * t)
        reference = None
        for pin, window in zip(levels, level_windows(drive)):
            response = fundamental(t, out, drive, window) / fundamental(t, source, drive, window)
            gain = 20 * math.log10(abs(response) / amplitude_of_dbm(pin))
            phase = math.degrees(np.angle(response))
            reference = reference or (gain, phase)
            if k == 0 or pin > levels[1]:
                measured.append((pin, gain - reference[0], (phase - reference[1] + 180) % 360 - 180, gain))
    measured.sort()
    pins = np.array([m[0] for m in measured], dtype=float)
    swept = run_model(folder, run / PARAMETER_FILE, [amplitude_of_dbm(pin) for pin in SWEEP_DBM], supplies["vvdd"], temp)
    out, phase = swept["a_out"], swept["phase_deg"]
    gain = 20 * np.log10(out / np.array([amplitude_of_dbm(pin) for pin in SWEEP_DBM]))
    model_gain = gain - gain[0]
    model_phase = phase - phase[0]
    transistors = rf.compression([{"pin_dbm": m[0], "pout_dbm": m[0] + m[3], "pdc_w": 1.0} for m in measured])
    modelled = rf.compression([{"pin_dbm": p, "pout_dbm": p + g, "pdc_w": 1.0} for p, g in zip(SWEEP_DBM, gain)])

    rows = ["| input, dBm | transistors: gain change, dB | model | transistors: phase change, deg | model |", "|---|---|---|---|---|"]
    for pin, gain_change, phase_change, _ in measured:
        at = int(np.argmin(np.abs(SWEEP_DBM - pin)))
        rows.append(f"| {pin:.0f} | {gain_change:.3f} | {model_gain[at]:.3f} | {phase_change:.2f} | {model_phase[at]:.2f} |")
    text = [
        "# Model against transistors, whole path at tt",
        "",
        f"Generated by `python3 meas/model.py record {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run} {folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder}`"
        " (`make model-record`); do not edit.",
        f"The transistors are the whole path (schematic, with sbpa_core extracted) on three stepped-drive transients of"
        f" the compression deck, each level against its own run's -35 dBm reference. The model is the one fitted to the"
        f" block simulations of that run ({corner.lstrip('/ ')}), swept in Icarus.",
        "",
        f"Small-signal gain: {transistors['gain_db']:.2f} dB on transistors, {modelled['gain_db']:.2f} dB in the model."
        f" P1dB on the 24 levels: {transistors['p1db_dbm']:.2f} dBm on transistors;"
        f" on the model's fine sweep: {modelled['p1db_dbm']:.2f} dBm.",
        "",
    ] + rows + ["", "![AM-AM and AM-PM](model_tt.png)", ""]
    (ROOT / "doc" / "model_sweep.md").write_text("\n".join(text))
    plot(pins, measured, model_gain, model_phase, ROOT / "doc" / "model_tt.png")


def plot(pins, measured, model_gain, model_phase, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.0), sharex=True)
    top.plot(SWEEP_DBM, model_gain, label="model")
    top.plot(pins, [m[1] for m in measured], "o", markersize=4, label="transistors")
    top.set_ylabel("gain change, dB")
    top.axhline(-1.0, color="grey", linewidth=0.5)
    top.legend()
    bottom.plot(SWEEP_DBM, model_phase)
    bottom.plot(pins, [m[2] for m in measured], "o", markersize=4)
    bottom.set_ylabel("phase change, deg")
    bottom.set_xlabel("available input power, dBm")
    top.set_title("sbpa AM-AM and AM-PM, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if len(argv) == 1:
            bench(folder)
        elif len(argv) == 4 and argv[1] == "defaults":
            Path(argv[3]).mkdir(parents=True, exist_ok=True)
            defaults(argv[2], argv[3])
        elif len(argv) == 4 and argv[1] == "record":
            Path(argv[3]).mkdir(parents=True, exist_ok=True)
            record(argv[2], argv[3])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except rf.MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
