"""Short tests of the measurement code on signals with known answers.

Each known answer is tight enough to catch a factor of 2 (3 dB or 6 dB) or a swapped edge or sign.
"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import post  # noqa: E402
import rf  # noqa: E402

F0 = 2.45e9
CASES = ROOT / "tests" / "cases"


def sine(amplitude, cycles=40, phase=0.3, dc=0.7, h2=0.0, points=200):
    t = np.linspace(0, cycles / F0, cycles * points + 1)
    # the simulator's points are not uniform: stretch the grid a little, keeping its ends
    t = t + 0.2 / F0 / points * np.sin(np.linspace(0, 7, len(t)))
    v = dc + amplitude * np.sin(2 * np.pi * F0 * t + phase) + h2 * np.cos(4 * np.pi * F0 * t)
    return t, v


def test_harmonic_amplitude_and_power():
    t, v = sine(2.0, h2=0.3)
    assert abs(rf.harmonic(t, v, F0, 5 / F0, 16)) == pytest.approx(2.0, rel=1e-3)
    assert abs(rf.harmonic(t, v, F0, 5 / F0, 16, order=2)) == pytest.approx(0.3, rel=1e-2)
    # 2 V peak into 50 ohm is 40 mW, 16.02 dBm: a factor of 2 in voltage would be 6 dB off
    assert rf.pout_dbm(t, v, F0, 5 / F0, 16) == pytest.approx(16.0206, abs=0.01)


def test_available_power():
    # 0.2 V open circuit behind 50 ohm: 0.04 / 400 = 0.1 mW = -10 dBm (not -4 or -7)
    assert rf.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)


def test_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 1001)
    assert rf.mean(t, 3.0 * t / 10e-9, 2e-9, 6e-9) == pytest.approx(1.2, rel=1e-9)
    with pytest.raises(rf.MeasureError):
        rf.mean(t, t, 5e-9, 12e-9)


def levels_from(pins, gain_of, pdc=0.1):
    return [{"pin_dbm": p, "pout_dbm": p + gain_of(p), "pdc_w": pdc, "probe": 0.1 * (i + 1)} for i, p in enumerate(pins)]


def test_compression_known_point():
    # gain 20 dB up to -10 dBm in, then 0.5 dB less for each dB more: 1 dB down at -8 dBm in, 11 dBm out
    pins = [-35, -30, -14, -10, -9, -7, -5, 0]
    found = rf.compression(levels_from(pins, lambda p: 20.0 - max(0.0, p + 10) * 0.5))
    assert found["gain_db"] == pytest.approx(20.0)
    assert found["pin1db_dbm"] == pytest.approx(-8.0)
    assert found["p1db_dbm"] == pytest.approx(11.0)
    # PAE at P1dB: (12.59 mW - 0.16 mW) / 100 mW
    assert found["pae_pct"] == pytest.approx(100 * (10 ** 1.1 - 10 ** -0.8) * 1e-3 / 0.1, rel=1e-3)
    # a per-level figure is interpolated at the same drive: halfway between levels 4 (0.5) and 5 (0.6)
    assert found["probe"] == pytest.approx(0.55)


def test_compression_after_expansion():
    # a class-AB curve: the gain rises 0.6 dB before it falls; P1dB is where it is 1 dB under the reference
    def gain(p):
        return 20.0 + (0.3 * (p + 16) if -16 < p <= -12 else 0.0) + (1.2 - 0.6 * (p + 12) if p > -12 else 0.0)
    pins = [-35, -30, -16, -14, -12, -9, -6, -3]
    found = rf.compression(levels_from(pins, gain))
    # gain at -9 is 19.4, at -6 is 17.6: 19 dB at -9 + 0.4/1.8 * 3 dB
    assert found["pin1db_dbm"] == pytest.approx(-9 + 3 * 0.4 / 1.8)
    assert found["gain_db"] == pytest.approx(20.0)


def test_compression_follows_a_curving_gain():
    # gain 20 dB, then 0.05 dB/dB^2 less past -10 dBm in: 1 dB down at -10 + sqrt(20) = -5.528 dBm in;
    # a straight line between -6 and -2 would say -5.667
    pins = [-35, -30, -10, -6, -2, 2]
    found = rf.compression(levels_from(pins, lambda p: 20.0 - 0.05 * max(0.0, p + 10) ** 2))
    assert found["pin1db_dbm"] == pytest.approx(-10 + math.sqrt(20), abs=1e-6)
    assert found["p1db_dbm"] == pytest.approx(-10 + math.sqrt(20) + 19.0, abs=1e-6)
    # the probe is interpolated between the levels around the crossing, at the same drive
    assert found["probe"] == pytest.approx(0.4 + 0.1 * (math.sqrt(20) - 4) / 4, abs=1e-6)


def test_compression_at_the_top_level_uses_the_levels_below():
    # the crossing lies between the last two levels: the parabola goes through the three highest
    pins = [-35, -30, -14, -12, -10, -6]
    found = rf.compression(levels_from(pins, lambda p: 20.0 - 0.05 * max(0.0, p + 14) ** 2))
    assert found["pin1db_dbm"] == pytest.approx(-14 + math.sqrt(20), abs=1e-6)


def test_first_crossing_refuses_levels_that_do_not_bracket_the_target():
    # both levels of the interval are above the target: there is no crossing to report
    with pytest.raises(rf.MeasureError, match="no crossing"):
        rf.first_crossing([-35, -30, -10, -6, -2], [20.0, 20.0, 19.9, 19.8, 19.7], 3, 19.0)


def test_compression_refuses_a_large_signal_reference():
    pins = [-35, -30, -20, -10]
    with pytest.raises(rf.MeasureError, match="not small-signal"):
        rf.compression(levels_from(pins, lambda p: 20.0 + 0.02 * (p + 35)))


def test_compression_without_compression_fails():
    pins = [-35, -30, -20, -10]
    with pytest.raises(rf.MeasureError, match="never falls"):
        rf.compression(levels_from(pins, lambda p: 20.0))


def test_compression_levels_out_of_order_fail():
    with pytest.raises(rf.MeasureError, match="do not rise"):
        rf.compression(levels_from([-35, -30, -40, -10], lambda p: 20.0))


def step(t_event, before, after, tau, length=200e-9, ripple=0.15):
    t = np.linspace(0, length, 200001)
    base = np.where(t < t_event, before, after + (before - after) * np.exp(-(t - t_event) / tau))
    return t, base + ripple * np.sin(2 * np.pi * F0 * t)


@pytest.mark.parametrize("before,after", [(0.0, 2.4), (2.4, 0.0)])
def test_settle_time_of_an_exponential_both_ways(before, after):
    # 2 % of a full step takes ln(50) tau = 3.91 tau, whichever way it goes; the RF ripple on the node
    # (15 %) is removed by the one-period running mean
    tau, t_event = 10e-9, 50e-9
    t, v = step(t_event, before, after, tau)
    final = after if after else None
    if after == 0.0:
        # a band of 2 % of zero would be empty: judge a fall in volts
        found = rf.settle_time(t, v, 1 / F0, t_event, 0.02 * 2.4, final=0.0, relative=False)
    else:
        found = rf.settle_time(t, v, 1 / F0, t_event, 0.02, final=final)
    assert found == pytest.approx(math.log(50) * tau, rel=0.05)


def test_settle_time_never_settling_fails():
    t = np.linspace(0, 100e-9, 10001)
    with pytest.raises(rf.MeasureError):
        rf.settle_time(t, t * 1e9, 1 / F0, 10e-9, 0.02, final=0.0, relative=False)


def test_on_time_of_a_rising_envelope():
    # the envelope rises linearly from 0 at 100 ns to 2 V at 140 ns; within 0.5 dB means above
    # 2 * 10**(-0.5/20) = 1.888 V, reached at 137.8 ns: on time 37.8 ns from the event, not 40 or 0
    t = np.linspace(0, 300e-9, 300001)
    envelope = np.clip((t - 100e-9) / 40e-9, 0, 1) * 2.0
    on, final = rf.on_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, 100e-9)
    assert final == pytest.approx(16.0206, abs=0.01)
    assert on == pytest.approx(40e-9 * 10 ** (-0.5 / 20), abs=0.7e-9)


def test_on_time_of_a_falling_envelope_is_not_zero():
    # an overshoot that decays: 3 V at the event down to 2 V; within 0.5 dB (2.119 V) at tau ln(1/0.119)
    t = np.linspace(0, 300e-9, 300001)
    tau = 10e-9
    envelope = np.where(t < 100e-9, 0.0, 2.0 + np.exp(-(t - 100e-9) / tau))
    on, _ = rf.on_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, 100e-9)
    assert on == pytest.approx(tau * math.log(1 / (2 * 10 ** (0.5 / 20) - 2)), abs=0.6e-9)


@pytest.mark.parametrize("slope_db_ns, settled", [(0.002, True), (0.004, False), (-0.004, False)])
def test_on_time_needs_two_final_windows_that_agree(slope_db_ns, settled):
    # on at 100 ns, then the power creeps by slope_db_ns: the last two windows of 48 periods (19.6 ns) lie
    # 0.039 dB apart at 0.002 dB/ns, inside 0.05 dB, and 0.078 dB at twice that, up or down
    t = np.linspace(0, 300e-9, 300001)
    creep = 10 ** (slope_db_ns * np.clip(t - 100e-9, 0, None) * 1e9 / 20)
    envelope = np.where(t < 100e-9, 0.0, 2.0 * creep)
    if settled:
        on, final = rf.on_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, 100e-9)
        assert final == pytest.approx(16.0206 + slope_db_ns * (200 - 19.6 / 2), abs=0.01)
    else:
        with pytest.raises(rf.MeasureError, match="last two windows"):
            rf.on_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, 100e-9)


def test_on_time_of_a_run_cut_short_fails():
    # a 30 ns tail still 0.35 dB short when the run ends 60 ns after the event
    t = np.linspace(0, 160e-9, 160001)
    envelope = np.where(t < 100e-9, 0.0, 2.0 * (1 - 0.3 * np.exp(-(t - 100e-9) / 30e-9)))
    with pytest.raises(rf.MeasureError):
        rf.on_time(t, envelope * np.sin(2 * np.pi * F0 * t), F0, 100e-9)


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_worst_picks_the_largest_in_any_order(order):
    values = {"a": 0.91, "b": 0.42, "c": 0.97}
    assert rf.worst({key: values[key] for key in order}) == ("c", 0.97)


def test_worst_of_nothing_fails():
    with pytest.raises(rf.MeasureError):
        rf.worst({})


def test_read_wrdata_reads_a_good_file():
    wave = rf.read_wrdata(CASES / "wave_good.txt")
    assert sorted(wave) == ["i(vvdd)", "time", "v(rfout)"]
    assert wave["v(rfout)"][2] == pytest.approx(-0.25)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_short_row.txt", "wave_time_back.txt", "wave_empty.txt", "no_such_file.txt"])
def test_read_wrdata_refuses_bad_input(name):
    with pytest.raises(rf.MeasureError):
        rf.read_wrdata(CASES / name)


def test_post_fails_on_a_missing_wave(tmp_path, capsys):
    assert post.main(["post.py", "compression", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_schedule_reads_the_drive_file():
    drive = post.schedule()
    assert drive["levels"][0] == -35 and len(drive["levels"]) <= 8
    assert drive["f0"] == pytest.approx(2.45e9)
    assert drive["levels"] == sorted(drive["levels"])


def test_schedule_follows_the_rows_f0(monkeypatch):
    at_nominal = post.schedule()
    monkeypatch.setenv("SIGNOFF_F0", "2.4835e9")
    at_edge = post.schedule()
    assert at_edge["f0"] == pytest.approx(2.4835e9)
    assert at_edge["t_level"] == pytest.approx(at_nominal["t_level"] * 2.45 / 2.4835)
    assert at_edge["t_level"] * at_edge["f0"] == pytest.approx(60)


def test_schedule_refuses_an_f0_its_fixed_levels_cannot_follow(tmp_path, monkeypatch):
    path = tmp_path / "drive.spice"
    path.write_text(".param f0=2.45g t_first=0 t_level=24.4898n\n.param pin0=-35\n")
    assert post.schedule(path)["t_level"] == pytest.approx(24.4898e-9)
    monkeypatch.setenv("SIGNOFF_F0", "2.4e9")
    with pytest.raises(rf.MeasureError, match="cannot run at f0"):
        post.schedule(path)


def test_schedule_refuses_a_garbled_f0(monkeypatch):
    monkeypatch.setenv("SIGNOFF_F0", "2.4 GHz")
    with pytest.raises(rf.MeasureError, match="not a frequency"):
        post.schedule()


def test_schedule_refuses_a_garbled_param(tmp_path):
    path = tmp_path / "drive.spice"
    path.write_text(".param f0=2.45g t_first=20n t_level=2x4n\n.param pin0=-35\n")
    with pytest.raises(rf.MeasureError, match="not a number"):
        post.schedule(path)


def stepped_wave(path, gain_of, supply_amps, stress=None, core=False):
    """A wave.txt as tb/compression.sp (or, with core, tb/core.sp) writes it, for the schedule of
    tb/drive.spice (with core, tb/core_drive.spice); stress maps s_ column names to their values against time."""
    drive = post.schedule(post.CORE_DRIVE if core else post.ROOT / "tb" / "drive.spice")
    t = np.arange(0, drive["t_first"] + len(drive["levels"]) * drive["t_level"] + 0.1e-9, 2e-12)
    level = np.clip(((t - drive["t_first"]) // drive["t_level"]).astype(int), 0, len(drive["levels"]) - 1)
    pins = np.array(drive["levels"])[level]
    out = np.sqrt(2 * 50 * 1e-3 * 10 ** ((pins + np.vectorize(gain_of)(pins)) / 10))
    phase = np.sin(2 * np.pi * drive["f0"] * t + 0.4)
    if core:
        columns = {"time": t, "v(rfout)": out * phase, "i(vvdd)": -supply_amps(level),
                   "v(op)": 3.3 + 0.05 * (level + 1) * phase, "v(on)": 3.3 - 0.05 * (level + 1) * phase,
                   "v(xcore.g1p0)": 0.5 - 0.2 * (level + 1) * phase}
    else:
        columns = {"time": t, "v(rfout)": out * phase, "i(vvdd)": -supply_amps(level), "i(vvdig)": 0 * t,
                   "v(op)": 3.3 + 0.05 * (level + 1) * phase, "v(on)": 3.3 - 0.05 * (level + 1) * phase,
                   "v(xdut.xcore.g1p0)": 0.5 - 0.2 * (level + 1) * phase}
    for name, values_of in (stress or {}).items():
        columns[name] = values_of(t)
    data = np.column_stack(list(columns.values()))
    np.savetxt(path / "wave.txt", data, fmt="%.9e", header=" ".join(columns), comments=" ")


def quiet_stress(t):
    return 0.5 + 0 * t


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_post_compression_end_to_end(tmp_path, capsys, monkeypatch):
    # gain 25 dB, 0.4 dB less for each dB over the third level: 1 dB down 2.5 dB above it, the
    # output then 2.5 dB + 24 dB above it; the probes are interpolated at the same share
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.8")
    levels = post.schedule()["levels"]
    knee = levels[2]
    assert levels[3] - knee >= 2.5, "this test's known answer needs the 1 dB point between the third and fourth levels"
    stepped_wave(tmp_path, lambda p: 25 - 0.4 * max(0.0, p - knee), lambda level: 0.05 + 0.005 * level,
                 {"s_cas_p": quiet_stress})
    assert post.main(["post.py", "compression", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    share = 2.5 / (levels[3] - knee)
    assert figures["gain_db"] == pytest.approx(25.0, abs=0.01)
    assert figures["pin1db_dbm"] == pytest.approx(knee + 2.5, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(knee + 2.5 + 24.0, abs=0.02)
    # PAE: (Pout - Pin) / (3.3 V * the supply current interpolated at the same share)
    pdc = 3.3 * (0.05 + 0.005 * (2 + share))
    assert figures["pae_pct"] == pytest.approx(100 * 1e-3 * (10 ** ((knee + 26.5) / 10) - 10 ** ((knee + 2.5) / 10)) / pdc, rel=0.01)
    assert figures["drv_amp_v"] == pytest.approx(0.1 * (3 + share), rel=0.01)
    assert figures["m1_gate_amp_v"] == pytest.approx(0.2 * (3 + share), rel=0.01)


def wake_wave(path, slice3_on):
    """A wave.txt as tb/wake.sp writes it: EN at 20 ns, the charge from 35 to 66 ns, the output on from 70 ns.
    Slice 3's gate settles from 35 ns with 20 ns, or, with its control low, drifts a few mV above VSS."""
    t = np.arange(0, 250e-9, 4e-12)
    after = lambda t0, tau: 1 - np.exp(-np.clip(t - t0, 0, None) / tau)
    high = lambda t0: (t > t0).astype(float)
    columns = {"time": t, "v(rfout)": 2.0 * np.clip((t - 70e-9) / 5e-9, 0, 1) * np.sin(2 * np.pi * F0 * t),
               "v(en)": 1.8 * high(20e-9), "v(xdut.xrf.fc_hv)": 3.3 * (high(35e-9) - high(66e-9)),
               "v(xdut.xrf.xcore.g2p)": 2.3 * after(35e-9, 5e-9), "v(xdut.xrf.xcore.g2n)": 2.3 * after(35e-9, 5e-9),
               "v(xdut.xrf.xcore.g1p0)": 0.8 * after(35e-9, 3e-9),
               "v(xdut.xrf.xcore.g1p3)": 0.8 * after(35e-9, 20e-9) if slice3_on else 0.005 * after(0, 100e-9),
               "v(xdut.xrf.xcore.vg2c)": 2.3 + 0 * t,
               "v(xdut.xrf.sl1_hv)": 3.3 * high(35e-9), "v(xdut.xrf.sl2_hv)": 3.3 * high(35e-9),
               "v(xdut.xrf.sl3_hv)": 3.3 * high(35e-9) if slice3_on else 0 * t}
    np.savetxt(path / "wave.txt", np.column_stack(list(columns.values())), fmt="%.9e", header=" ".join(columns),
               comments=" ")


@pytest.mark.parametrize("slice3_on", [True, False])
def test_post_wake_counts_a_slice_gate_only_while_its_slice_is_on(tmp_path, capsys, slice3_on):
    # within 2 %: slice 3's gate at 35 + 20 ln 50 = 113.2 ns, g2 at 35 + 5 ln 50 = 54.6 ns, from EN at 20 ns; the
    # output within 0.5 dB at 70 + 5 * 10 ** (-0.5 / 20) = 74.7 ns, 54.7 ns after EN, at 16.02 dBm
    wake_wave(tmp_path, slice3_on)
    assert post.main(["post.py", "wake", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["bias_settle_ns"] == pytest.approx(93.2 if slice3_on else 34.6, abs=0.5)
    assert figures["on_ns"] == pytest.approx(54.7, abs=0.5)
    assert figures["pout_dbm"] == pytest.approx(16.02, abs=0.01)


def test_post_wake_fails_without_a_slice_control(tmp_path, capsys):
    wake_wave(tmp_path, True)
    text = (tmp_path / "wave.txt").read_text().split("\n")
    names = text[0].split()
    keep = [i for i, name in enumerate(names) if name != "v(xdut.xrf.sl3_hv)"]
    rows = [" ".join(line.split()[i] for i in keep) for line in text[1:] if line.strip()]
    (tmp_path / "wave.txt").write_text(" ".join(names[i] for i in keep) + "\n" + "\n".join(rows) + "\n")
    assert post.main(["post.py", "wake", str(tmp_path)]) != 0


@pytest.mark.parametrize("rising", [True, False])
def test_crossing_finds_the_edge_asked_for(rising):
    # a pulse up at 10 ns and down at 30 ns (1 ns edges): half-way crossings at 10.5 and 30.5 ns
    t = np.linspace(0, 50e-9, 50001)
    v = np.clip((t - 10e-9) / 1e-9, 0, 1) - np.clip((t - 30e-9) / 1e-9, 0, 1)
    assert rf.crossing(t, v, 0.5, rising=rising) == pytest.approx(10.5e-9 if rising else 30.5e-9, abs=2e-12)
    with pytest.raises(rf.MeasureError):
        rf.crossing(t, v, 0.5, rising=rising, after=40e-9)


def compression_case(tmp_path, monkeypatch, gain_of, stress):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.8")
    stepped_wave(tmp_path, gain_of, lambda level: 0.05 + 0 * level, stress)
    return post.main(["post.py", "compression", str(tmp_path)])


def early_knee(p):
    # 1 dB down at -10 dBm in, far more than 3 dB under the top level
    return 25 - 0.5 * max(0.0, p + 12)


@pytest.mark.parametrize("sides", [("s_cas_p", "s_m1dg_n"), ("s_m1dg_n", "s_cas_p")])
def test_compression_stress_ratio_is_the_worst_of_the_whole_run(tmp_path, capsys, monkeypatch, sides):
    # one column peaks at 0.93 for one instant, near the end; the other sits at 0.71; written in
    # either order, the figure is 0.93 (not the mean, not the last value, not the other column)
    def peak(t):
        return np.where(np.abs(t - 0.95 * t[-1]) < 1.5e-12, 0.93, 0.4)

    stress = {sides[0]: peak, sides[1]: lambda t: 0.71 + 0 * t}
    assert compression_case(tmp_path, monkeypatch, early_knee, stress) == 0
    out = capsys.readouterr().out
    assert printed(out)["stress_ratio"] == pytest.approx(0.93, abs=1e-6)
    assert f"worst output stage stress: {sides[0][2:]}" in out


def test_compression_refuses_a_run_that_stops_short_of_3_db_past_compression(tmp_path, capsys, monkeypatch):
    # compression 1 dB down only 1 dB under the top level: the stress would be taken too early
    top = post.schedule()["levels"][-1]
    stress = {"s_cas_p": quiet_stress}
    assert compression_case(tmp_path, monkeypatch, lambda p: 25 - 0.5 * max(0.0, p - (top - 3)), stress) == 1
    assert "no stress past compression" in capsys.readouterr().err


def test_compression_without_stress_columns_fails(tmp_path, capsys, monkeypatch):
    assert compression_case(tmp_path, monkeypatch, early_knee, {}) == 1
    assert "no s_ stress column" in capsys.readouterr().err


@pytest.mark.parametrize("unset", ["SIGNOFF_VDD", "SIGNOFF_VDIG"])
def test_post_fails_without_a_supply_voltage(tmp_path, capsys, monkeypatch, unset):
    # no default: a 1.62 V corner must never be measured as 1.8 V
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    monkeypatch.setenv("SIGNOFF_VDIG", "1.62")
    stepped_wave(tmp_path, early_knee, lambda level: 0.05 + 0 * level, {"s_cas_p": quiet_stress})
    monkeypatch.delenv(unset)
    assert post.main(["post.py", "compression", str(tmp_path)]) == 1
    assert f"{unset} is not set" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "3,3", "nan", "-3.3"])
def test_a_garbled_supply_voltage_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(rf.MeasureError, match="SIGNOFF_VDD"):
        post.supply_volts("SIGNOFF_VDD")


def test_post_core_end_to_end(tmp_path, capsys, monkeypatch):
    # the core bench has no logic supply: SIGNOFF_VDIG is not needed, and VDD alone makes Pdc;
    # gain 12 dB, 1 dB down 2.5 dB above the third level, as in the compression case
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    monkeypatch.delenv("SIGNOFF_VDIG", raising=False)
    levels = post.schedule(post.CORE_DRIVE)["levels"]
    knee = levels[2]
    stepped_wave(tmp_path, lambda p: 12 - 0.4 * max(0.0, p - knee), lambda level: 0.08 + 0.01 * level, core=True)
    assert post.main(["post.py", "core", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    share = 2.5 / (levels[3] - knee)
    assert figures["gain_db"] == pytest.approx(12.0, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(knee + 2.5 + 11.0, abs=0.02)
    pdc = 3.6 * (0.08 + 0.01 * (2 + share))
    assert figures["pae_pct"] == pytest.approx(100 * 1e-3 * (10 ** ((knee + 13.5) / 10) - 10 ** ((knee + 2.5) / 10)) / pdc, rel=0.01)
    assert figures["drv_amp_v"] == pytest.approx(0.1 * (3 + share), rel=0.01)
    assert figures["m1_gate_amp_v"] == pytest.approx(0.2 * (3 + share), rel=0.01)


def test_post_core_fails_without_vdd(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    stepped_wave(tmp_path, early_knee, lambda level: 0.08 + 0 * level, core=True)
    assert post.main(["post.py", "core", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD is not set" in capsys.readouterr().err


def test_post_core_refuses_a_compression_wave(tmp_path, capsys, monkeypatch):
    # the RF path's wave names its probes under xdut: the core post must not pick them up
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    stepped_wave(tmp_path, early_knee, lambda level: 0.05 + 0 * level)
    assert post.main(["post.py", "core", str(tmp_path)]) == 1
    assert "columns match" in capsys.readouterr().err


def test_post_core_fails_on_a_garbled_wave(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    (tmp_path / "wave.txt").write_text((CASES / "wave_garbled.txt").read_text())
    assert post.main(["post.py", "core", str(tmp_path)]) == 1


def test_core_schedule_reaches_past_the_whole_circuits():
    # the core alone, from its 1 kohm sources, compresses later than the whole circuit: its schedule goes
    # further, on the same names and timing
    core, whole = post.schedule(post.CORE_DRIVE), post.schedule()
    assert core["levels"][:2] == whole["levels"][:2] == [-35, -30]
    assert core["levels"] == sorted(core["levels"]) and len(core["levels"]) == 8
    assert core["levels"][-1] >= whole["levels"][-1] + 3
    assert (core["f0"], core["t_first"], core["t_level"]) == (whole["f0"], whole["t_first"], whole["t_level"])


def test_post_core_refuses_a_run_that_stops_short_of_3_db_past_compression(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    levels = post.schedule(post.CORE_DRIVE)["levels"]
    knee = levels[-2]
    stepped_wave(tmp_path, lambda p: 12 - 0.4 * max(0.0, p - knee), lambda level: 0.08 + 0 * level, core=True)
    assert post.main(["post.py", "core", str(tmp_path)]) == 1
    assert "the core's schedule stops short" in capsys.readouterr().err


def test_peaks_takes_each_columns_maximum_and_refuses_none():
    wave = {"time": np.array([0.0, 1.0, 2.0]), "s_a": np.array([0.2, 0.9, 0.1]), "s_b": np.array([0.5, 0.3, 0.7]),
            "o_a": np.array([0.4, 0.4, 0.4])}
    assert post.peaks(wave, "s_") == {"a": 0.9, "b": 0.7}
    assert post.peaks(wave, "o_") == {"a": 0.4}
    with pytest.raises(rf.MeasureError):
        post.peaks(wave, "x_")


def test_written_schedule_reads_back(tmp_path):
    path = post.write_schedule(tmp_path / "drive.spice", "test schedule", (-35, -30, 3, 9))
    drive = post.schedule(path)
    assert drive["levels"] == [-35, -30, 3, 9]
    assert drive["t_level"] == pytest.approx(60 / 2.45e9, rel=1e-12)
