"""Tests of the model bench's fitting, compression and two-tone code on curves with known answers."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import model  # noqa: E402
import rf  # noqa: E402

CASES = ROOT / "tests" / "cases"
LEVELS_DBM = (-35, -30, -12, -6, -3, 0, 3, 6)


def levels(**law):
    x = np.array([model.amplitude_of_dbm(pin) for pin in LEVELS_DBM])
    return x, model.law(x, **law)


def rapp_p1db_in(gain, sat, knee):
    """Input amplitude where Rapp's law is 1 dB under its linear gain."""
    return sat / gain * (10 ** (knee / 10) - 1) ** (0.5 / knee)


@pytest.mark.parametrize("gain, sat, knee", [(5.4, 2.6, 1.8), (18.0, 3.7, 4.0), (0.5, 0.2, 1.0)])
def test_fit_recovers_rapp(gain, sat, knee):
    x, y = levels(gain=gain, sat=sat, knee=knee)
    found = model.fit_law(x, y, droop=False)
    # the lowest level is already compressed by a few parts in a million
    assert found["gain"] == pytest.approx(gain, rel=1e-4)
    assert found["sat"] == pytest.approx(sat, rel=1e-3)
    assert found["knee"] == pytest.approx(knee, rel=1e-2)
    assert found["worst_db"] < 1e-3


def test_fit_follows_a_droop():
    # 0.4 dB of droop at mid drive, then compression: a plain Rapp law misses by over 0.1 dB
    x, y = levels(gain=21.4, sat=4.1, knee=4.5, droop=0.045, corner=0.02)
    assert model.fit_law(x, y, droop=False)["worst_db"] > 0.1
    found = model.fit_law(x, y)
    assert found["worst_db"] < 0.02
    assert found["droop"] == pytest.approx(0.045, abs=0.01)


def test_fit_follows_an_expansion():
    x, y = levels(gain=16.0, sat=3.8, knee=3.6, droop=-0.05, corner=0.1)
    found = model.fit_law(x, y)
    assert found["worst_db"] < 0.01
    assert found["droop"] < 0


def test_fit_refuses_a_linear_curve():
    x = np.array([model.amplitude_of_dbm(pin) for pin in LEVELS_DBM])
    with pytest.raises(rf.MeasureError):
        model.fit_law(x, 3.0 * x)


def test_fit_refuses_falling_levels():
    x, y = levels(gain=5.0, sat=2.0, knee=2.0)
    with pytest.raises(rf.MeasureError):
        model.fit_law(x[::-1], y[::-1])


@pytest.mark.parametrize("knee", [1.0, 2.0, 4.0])
def test_model_p1db_of_rapp(knee):
    # two Rapp laws in cascade would need a search; one, between a linear pre-gain and 50 ohm, has a closed form
    gain, sat = 10.0, 3.0
    pins = model.SWEEP_DBM
    out = model.law(np.array([model.amplitude_of_dbm(pin) for pin in pins]), gain, sat, knee)
    found = model.model_p1db(pins, out, np.full(len(pins), 0.05), 3.3)
    pin1db = model.dbm_of_amplitude(rapp_p1db_in(gain, sat, knee))
    # the -35 dBm reference is itself compressed by up to 0.002 dB where the knee is soft
    assert found["pin1db_dbm"] == pytest.approx(pin1db, abs=0.01)
    assert found["p1db_dbm"] == pytest.approx(pin1db + 20 - 1, abs=0.01)
    assert found["gain_db"] == pytest.approx(20.0, abs=2e-3)


def test_model_p1db_needs_compression():
    pins = model.SWEEP_DBM
    out = 10 * np.array([model.amplitude_of_dbm(pin) for pin in pins])
    with pytest.raises(rf.MeasureError):
        model.model_p1db(pins, out, np.full(len(pins), 0.05), 3.3)


def test_amplitude_and_power():
    # 0 dBm across 50 ohm is 0.316 V peak, not 0.447 (rms) or 0.632 (open circuit)
    assert model.amplitude_of_dbm(0.0) == pytest.approx(0.316228, rel=1e-5)
    assert model.dbm_of_amplitude(model.amplitude_of_dbm(13.0)) == pytest.approx(13.0, abs=1e-12)


def test_two_tone_power():
    # two tones of 0 dBm in all: each at -3 dBm, so each 0.2236 V and the envelope peaks at 0.447 V
    envelope = model.two_tone_envelope(0.0)
    assert np.max(envelope) == pytest.approx(2 * model.amplitude_of_dbm(-3.0103), rel=1e-4)
    assert np.mean(envelope ** 2) / (2 * rf.R_LOAD) == pytest.approx(1e-3, rel=1e-6)


def test_im3_of_a_cubic():
    # y = x - c x^3 with the envelope 2 a cos(theta): tones 2 a - 6 c a^3, products 2 c a^3
    a, c = 0.1, 2.0
    envelope = 2 * a * np.cos(2 * np.pi * np.arange(256) / 256)
    expected = 20 * math.log10(2 * c * a ** 3 / (2 * a - 6 * c * a ** 3))
    assert model.im3_dbc(envelope - c * envelope ** 3) == pytest.approx(expected, abs=1e-6)


def test_im3_of_a_phase_shift():
    # phase only, phi = k x^2 small: products 2 k a^3 against tones of 2 a, to first order
    a, k = 0.1, math.radians(5) / 0.04
    envelope = 2 * a * np.cos(2 * np.pi * np.arange(256) / 256)
    found = model.im3_dbc(envelope, np.degrees(k * envelope ** 2))
    assert found == pytest.approx(20 * math.log10(k * a * a), abs=0.05)


def test_fit_phase_recovers_saleh():
    x = np.array([model.amplitude_of_dbm(pin) for pin in LEVELS_DBM])
    found = model.fit_phase(x, model.phase_law(x, 80.0, 7.0))
    assert model.phase_law(x, found["alpha"], found["beta"]) == pytest.approx(model.phase_law(x, 80.0, 7.0), abs=0.05)


def test_fit_current():
    a = np.linspace(0.05, 4.0, 8)
    linear, square = model.fit_current(a, 0.024 + 0.0076 * a + 0.0027 * a * a)
    assert linear == pytest.approx(0.0076, rel=1e-6)
    assert square == pytest.approx(0.0027, rel=1e-6)


def test_turn_on():
    t = np.linspace(0, 30e-9, 3001)
    delay, tau = 2.4e-9, 0.95e-9
    since = t - 1e-9 - delay
    envelope = np.where(since > 0, 0.03 * (1 - np.exp(-np.clip(since, 0, None) / tau)), 0.0)
    found = model.turn_on(t, envelope, 1e-9, 0.03)
    assert found[0] == pytest.approx(delay, abs=2e-11)
    assert found[1] == pytest.approx(tau, rel=1e-2)


def test_interface_without_swing_change():
    stage = {"a_if": [0.03, 0.5, 1.0, 2.0], "y_core": [1e-4 + 2e-4j] * 4, "y_total": [1.9e-3 - 1e-4j] * 4}
    driver = {"v_if": np.array([0.03, 0.6, 1.5]) * np.exp(0.3j), "y_core": [1e-4 + 2e-4j] * 3}
    assert model.interface_in_path(driver, stage) == pytest.approx(driver["v_if"], rel=1e-12)


def test_interface_with_swing_change():
    # the core takes 0.2 mS more with its swing, against the driver block's 1.8 + 0.2j mS in all
    stage = {"a_if": [0.03, 3.0], "y_core": [3e-4 + 2e-4j] * 2, "y_total": [2.0e-3 + 2e-4j] * 2}
    driver = {"v_if": np.array([0.1, 1.0]), "y_core": [1e-4 + 2e-4j] * 2}
    found = model.interface_in_path(driver, stage)
    assert found == pytest.approx(driver["v_if"] * (1.8e-3 + 2e-4j) / (2.0e-3 + 2e-4j), rel=1e-9)


def test_model_in_icarus(tmp_path):
    # the typical corner's defaults: small-signal gain is the product of the two blocks' gains, and the
    # top of the sweep sits under the output stage's saturated amplitude
    defaults = dict(re.findall(r"`define (\w+) (\S+)", model.DEFAULTS.read_text()))
    drives = [1e-3, -1e-3, 2.0]
    CASES.mkdir(exist_ok=True)
    drive_file = CASES / "model_drive.txt"
    drive_file.write_text("".join(f"{value:.9e}\n" for value in drives))
    out = tmp_path / "out.txt"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(tmp_path / "sweep.vvp"),
                    str(ROOT / "model" / "sbpa_model.sv"), str(ROOT / "model" / "sbpa_model_sweep.sv")], check=True)
    subprocess.run(["vvp", "-n", str(tmp_path / "sweep.vvp"), f"+drive={drive_file}", f"+out={out}"], check=True)
    rows = np.loadtxt(out, ndmin=2)
    gain = float(defaults["SBPA_GAIN_DRV"]) * float(defaults["SBPA_GAIN_STAGE"])
    assert rows[0, 1] == pytest.approx(gain * 1e-3, rel=1e-3)
    assert rows[1, 1] == pytest.approx(-rows[0, 1], rel=1e-12)
    assert 0 < rows[2, 1] < float(defaults["SBPA_SAT_STAGE"])
    assert rows[2, 2] > rows[0, 2] > float(defaults["SBPA_IDD_BIAS"])


def test_slow_rise():
    t = np.linspace(0, 80e-9, 801)
    ratio = 1 - 0.15 * np.exp(-t / 14e-9)
    share, tau = model.slow_rise(t, ratio, 8e-9)
    assert share == pytest.approx(0.15, rel=1e-6)
    assert tau == pytest.approx(14e-9, rel=1e-6)


def test_slow_rise_absent():
    t = np.linspace(0, 80e-9, 801)
    assert model.slow_rise(t, np.full(len(t), 0.999), 8e-9) == (0.0, 1e-9)


def test_slow_rise_refuses_a_growing_shortfall():
    t = np.linspace(0, 80e-9, 801)
    with pytest.raises(rf.MeasureError):
        model.slow_rise(t, 1 - 0.01 * np.exp(t / 40e-9), 8e-9)


def test_slow_rise_on_a_given_time_constant():
    t = np.linspace(0, 80e-9, 801)
    share, tau = model.slow_rise(t, 1 - 0.04 * np.exp(-t / 14e-9), 8e-9, 20e-9)
    # least squares of log(0.04) - t/14 + t/20 over 8 ns until the shortfall falls under 0.003 at 36.3 ns
    assert tau == 20e-9
    assert share == pytest.approx(0.04 * math.exp(-(8 + 36.26) / 2 * (1 / 14 - 1 / 20)), rel=0.01)


@pytest.mark.parametrize("share0, fade", [(0.3, 0.5), (0.05, 2.0)])
def test_slow_fade_recovers_its_law(share0, fade):
    low, high = 0.02, 0.63
    shares = [share0 / (1 + (a / fade) ** 2) for a in (low, high)]
    assert model.slow_fade(*shares, low, high) == pytest.approx((share0, fade), rel=1e-9)


def test_slow_fade_of_a_share_gone_at_the_high_drive_is_the_steepest():
    share0, fade = model.slow_fade(0.2, 0.0, 0.02, 0.63)
    # the steepest fall the law is held to: the share at 0.63 is that at 0.02 over 0.99 (0.63 / 0.02)^2
    assert share0 / (1 + (0.63 / fade) ** 2) == pytest.approx(0.2 / (0.99 * (0.63 / 0.02) ** 2), rel=1e-9)
    assert share0 == pytest.approx(0.2 * (1 + (0.02 / fade) ** 2), rel=1e-12)


def test_slow_fade_of_a_share_that_grows_with_drive():
    assert model.slow_fade(0.1, 0.2, 0.02, 0.63) == (0.1, model.NO_FADE)


def test_fit_setting_recovers_a_lower_gain_and_its_rise():
    # a lower setting with 0.4 of full power's gain, the same saturated swing, and a gain rise of its own
    full = {"gain": 1.35, "sat": 3.8, "knee": 2.7, "droop": -0.1, "corner": 4.1}
    x = np.array([0.036, 2.7, 3.8])
    y = model.law(x, 0.4 * full["gain"], full["sat"], full["knee"], -0.5, 3.0)
    share, droop, corner, worst = model.fit_setting(x, y, full)
    assert share == pytest.approx(0.4, rel=1e-3)
    assert worst < 0.01
    assert model.law(3.2, share * full["gain"], full["sat"], full["knee"], droop, corner) == pytest.approx(
        model.law(3.2, 0.4 * full["gain"], full["sat"], full["knee"], -0.5, 3.0), rel=0.01)


def test_slice_currents():
    found = model.slice_currents({0: 0.010, 1: 0.012, 2: 0.016, 3: 0.025})
    assert found["iq_slice1"] == pytest.approx(0.002, rel=1e-9)
    assert found["iq_slice3"] == pytest.approx(0.009, rel=1e-9)


def test_powerdown_current():
    log = "vdd_ua              =  5.2e-01 from=  2.06e-08 to=  1.45e-07\nidd_ua              =  1.20374e+00\n"
    assert model.powerdown_current(log) == pytest.approx(1.20374e-6, rel=1e-9)
    with pytest.raises(rf.MeasureError):
        model.powerdown_current("vdd_ua = 0.5\n")
