"""The step bench's figures (meas/post.py step) on waves with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import post  # noqa: E402
import rf  # noqa: E402


def path_wave(folder, drive_path, gain_of, amps_of, drive_of, stress):
    """A compression deck's wave.txt for one setting: output gain_of(pin) dB over the available drive, supply
    current amps_of(pin), op/on amplitude drive_of(pin) in volts, and stress columns as constants."""
    drive = post.schedule(drive_path)
    t = np.arange(0, drive["t_first"] + len(drive["levels"]) * drive["t_level"] + 0.1e-9, 2e-12)
    level = np.clip(((t - drive["t_first"]) // drive["t_level"]).astype(int), 0, len(drive["levels"]) - 1)
    pins = np.array(drive["levels"])[level]
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pins + np.vectorize(gain_of)(pins)) / 10))
    swing = np.vectorize(drive_of)(pins)
    phase = np.sin(2 * np.pi * drive["f0"] * t + 0.4)
    columns = {"time": t, "v(rfout)": out * phase, "i(vvdd)": -np.vectorize(amps_of)(pins), "i(vvdig)": 0 * t,
               "v(op)": 3.3 + swing / 2 * phase, "v(on)": 3.3 - swing / 2 * phase}
    for name, value in stress.items():
        columns[name] = value + 0 * t
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "wave.txt", np.column_stack(list(columns.values())), fmt="%.9e", header=" ".join(columns),
               comments=" ")


def full_gain(pin):
    # 20 dB, flat to +3 dBm, then 1 dB down every dB: 1 dB compressed at +4 dBm in, 4 dB under the top level
    return 20.0 - max(0.0, pin - 3.0)


def full_amps(pin):
    # 40 mA idle, rising with the output: a class-AB supply current
    return 0.04 + 0.002 * max(0.0, pin + 14.0)


GAINS = {2: 17.0, 1: 14.0, 0: 11.0}


def write_case(folder, gains=GAINS, amps=(0.030, 0.022, 0.016), drives=(1.0, 1.0, 1.0), stress=None):
    path_wave(folder / "pwr3", post.STEP_DRIVE, full_gain, full_amps, lambda pin: 0.5 * 10 ** (pin / 20),
              stress or {"s_cas_p": 0.6, "d_cas_p": 0.5, "o_m1_p0": 0.7})
    for (setting, gain), current, scale in zip(sorted(gains.items(), reverse=True), amps, drives):
        path_wave(folder / f"pwr{setting}", post.STEP_LOW, lambda pin, g=gain: g, lambda pin, c=current: c,
                  lambda pin, s=scale: s * 0.5 * 10 ** (pin / 20),
                  {"s_cas_p": 0.5, "d_cas_p": 0.4, "o_m1_p0": 0.6})


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.fixture
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.8")


def test_schedules_hold_the_rated_level_and_the_same_first_level():
    full, low = post.schedule(post.STEP_DRIVE), post.schedule(post.STEP_LOW)
    assert post.RATED_DBM in full["levels"] and post.RATED_DBM in low["levels"]
    assert full["levels"][0] == low["levels"][0]
    assert len(low["levels"]) == 4


def test_step_end_to_end(tmp_path, capsys, supplies):
    write_case(tmp_path)
    assert post.main(["post.py", "step", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pout_dbm_pwr3"] == pytest.approx(23.0, abs=0.01)
    for setting, step in ((2, -3.0), (1, -6.0), (0, -9.0)):
        assert figures[f"step_db_pwr{setting}"] == pytest.approx(step, abs=0.01)
    # pwr = 2 gives 20 dBm: full power's levels at -2 and +3 dBm give 18 and 23 dBm, so log PAE is taken 2/5 of
    # the way between them
    def pae(pout, pin, amps):
        return 100 * (10 ** (pout / 10) - 10 ** (pin / 10)) * 1e-3 / (3.3 * amps)
    below, above = pae(18.0, -2.0, full_amps(-2.0)), pae(23.0, 3.0, full_amps(3.0))
    backed = math.exp(math.log(below) + 0.4 * (math.log(above) - math.log(below)))
    assert figures["pae_backoff_pct_pwr2"] == pytest.approx(backed, rel=0.005)
    assert figures["pae_pct_pwr2"] == pytest.approx(pae(20.0, 3.0, 0.030), rel=0.005)
    assert figures["pae_gain_pts_pwr2"] == pytest.approx(pae(20.0, 3.0, 0.030) - backed, abs=0.05)
    assert figures["drv_dev_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["stress_ratio"] == pytest.approx(0.6)
    assert figures["oxide_ratio"] == pytest.approx(0.7)


@pytest.mark.parametrize("worst", [2, 0])
def test_step_picks_the_worst_setting_in_either_place(tmp_path, capsys, supplies, worst):
    # one setting draws more current (lower PAE) and sees its driver 1.5 dB high; the figures follow it
    amps = [0.030, 0.022, 0.016]
    drives = [1.0, 1.0, 1.0]
    index = {2: 0, 1: 1, 0: 2}[worst]
    amps[index] *= 1.6
    drives[index] = 10 ** (1.5 / 20)
    write_case(tmp_path, amps=tuple(amps), drives=tuple(drives))
    assert post.main(["post.py", "step", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["pae_gain_pts"] == pytest.approx(figures[f"pae_gain_pts_pwr{worst}"])
    assert figures["pae_gain_pts"] < min(figures[f"pae_gain_pts_pwr{s}"] for s in (2, 1, 0) if s != worst)
    assert figures["drv_dev_db"] == pytest.approx(1.5, abs=0.02)


def test_step_stress_takes_the_driver_columns_too(tmp_path, capsys, supplies):
    write_case(tmp_path, stress={"s_cas_p": 0.6, "d_csdg_p": 0.97, "o_m1_p0": 0.7})
    assert post.main(["post.py", "step", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["stress_ratio"] == pytest.approx(0.97)
    assert figures["stress_ratio_pwr3"] == pytest.approx(0.97)
    assert figures["stress_ratio_pwr1"] == pytest.approx(0.5)


def test_step_fails_without_a_setting(tmp_path, capsys, supplies):
    write_case(tmp_path)
    (tmp_path / "pwr1" / "wave.txt").unlink()
    assert post.main(["post.py", "step", str(tmp_path)]) == 1
    assert "pwr1" in capsys.readouterr().err


def test_step_fails_on_a_garbled_wave(tmp_path, capsys, supplies):
    write_case(tmp_path)
    with open(tmp_path / "pwr2" / "wave.txt", "a") as wave:
        wave.write("1.0 oops\n")
    assert post.main(["post.py", "step", str(tmp_path)]) == 1


def test_step_fails_without_oxide_columns(tmp_path, capsys, supplies):
    write_case(tmp_path, stress={"s_cas_p": 0.6, "d_cas_p": 0.5})
    assert post.main(["post.py", "step", str(tmp_path)]) == 1
    assert "no o_ stress column" in capsys.readouterr().err


def test_backed_off_pae_refuses_an_output_outside_the_sweep():
    levels = [{"pin_dbm": p, "pout_dbm": p + 20, "pdc_w": 0.2} for p in (-35, -30, -14, -10, -6, -2, 3, 8)]
    with pytest.raises(rf.MeasureError, match="outside full power's sweep"):
        post.backed_off_pae(levels, 2.0)


def test_at_level_refuses_a_schedule_without_the_level():
    levels = [{"pin_dbm": p, "pout_dbm": p + 20} for p in (-35, -30, 2, 8)]
    with pytest.raises(rf.MeasureError, match="no level at 3.00 dBm"):
        post.at_level(levels, 3.0, "pout_dbm")
