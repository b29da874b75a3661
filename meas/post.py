"""Post-processing of the sbpa benches: reads what a deck wrote with wrdata, prints `name = number`.

    python3 meas/post.py compression [FOLDER]
    python3 meas/post.py stress [FOLDER]
    python3 meas/post.py wake [FOLDER]
    python3 meas/post.py harmonic [FOLDER]
    python3 meas/post.py core [FOLDER]
    python3 meas/post.py step [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else the current folder.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rf  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SETTLED_CYCLES = 16  # cycles measured at the end of each drive level (>= 12, whole periods)
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")


def corner_deck(deck, supplies, title, schedule=None, temp=None, params=None):
    """A deck of tb/ as a command bench runs it: the tool's header and netlist in place of its .lib
    line, its includes written in (the deck's drive schedule replaced by schedule when one is given), and the
    corner's supplies and params replacing the deck's own .param lines, because ngspice evaluates a
    parameter where it is defined. A temperature given here follows the header's, and ngspice takes the
    last .temp line."""
    replaced = dict(params or {})

    def written(path):
        for line in path.read_text().split("\n"):
            include = re.match(r"(?i)\.include\s+(\S+)", line)
            named = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
            if include:
                target = (path.parent / include[1]).resolve()
                if schedule is not None and target.name.endswith("drive.spice"):
                    target = Path(schedule)
                yield from written(target)
            elif named and named[1].lower() == "vdd":
                yield f".param vdd={supplies['vvdd']} vdig={supplies['vvdig']}"
            elif named and named[1] in replaced:
                yield f".param {named[1]}={replaced[named[1]]}"
            elif not re.match(r"(?i)(\.lib\s|\.end\s*$)", line):
                yield line

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise rf.MeasureError(f"{' and '.join(missing)} not set: run the bench through signoff")
    body = list(written(Path(deck)))[1:]
    head = [f"* {title}", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join(head + body + [".end"]) + "\n"


def simulate(folder, name, text, wave=True):
    """Run one deck in its own folder under folder; its wave.txt as columns, or its log where wave is False.
    Outside signoff, the folder gets the start-up file that signoff's runs would have."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        (where / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (where / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True)
    (where / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise rf.MeasureError(f"ngspice failed on {name}; see {where / (name + '.log')}")
    return rf.read_wrdata(where / "wave.txt") if wave else done.stdout


LEVEL_LENGTH = "{periods/f0}"


def schedule(path=ROOT / "tb" / "drive.spice"):
    """The .param values of the drive schedule as floats (SPICE suffixes n, p, g, m, u, k read); the levels
    are pin0 up to n_levels of them. A level lasts t_level, or periods of f0 where t_level is {periods/f0};
    a row that sets f0 (SIGNOFF_F0) replaces the file's, and only such a schedule can follow it."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = {}
    pairs = [pair for line in re.findall(r"(?im)^\.param\s+(.*)$", Path(path).read_text())
             for pair in re.findall(r"(\w+)\s*=\s*(\S+)", line)]
    derived = False
    for name, value in pairs:
        if name.lower() == "t_level" and value.lower() == LEVEL_LENGTH:
            derived = True
            continue
        match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", value.lower())
        if not match:
            raise rf.MeasureError(f"{path}: .param {name} = {value} is not a number")
        found[name.lower()] = float(match[1]) * scale.get(match[2] or "", 1.0)
    count = int(found.get("n_levels", 8))
    levels = [found[f"pin{i}"] for i in range(count) if f"pin{i}" in found]
    for key in ("f0", "t_first") + (("periods",) if derived else ("t_level",)):
        if key not in found:
            raise rf.MeasureError(f"{path} has no .param {key}")
    if "SIGNOFF_F0" in os.environ:
        run_f0 = positive_env("SIGNOFF_F0", "frequency", "")
        if not derived and abs(run_f0 / found["f0"] - 1) > 1e-9:
            raise rf.MeasureError(f"{path} fixes its levels' length in time, so it cannot run at f0 = {run_f0:g} Hz")
        found["f0"] = run_f0
    if derived:
        found["t_level"] = found["periods"] / found["f0"]
    if not levels:
        raise rf.MeasureError(f"{path} has no drive level pin0")
    found["levels"] = levels
    return found


def column(wave, *fragments):
    """The one column whose name holds every fragment (names as ngspice writes them, lower case)."""
    hits = [name for name in wave if all(part in name for part in fragments)]
    if len(hits) != 1:
        raise rf.MeasureError(f"{len(hits)} columns match {fragments}: {sorted(wave)}")
    return wave[hits[0]]


def supply_watts(wave, supplies):
    """Instantaneous power drawn from each supply source: sum of V * (-I), the source's current being ngspice's."""
    total = 0.0
    for name, volts in supplies.items():
        total = total + volts * -column(wave, f"i({name})")
    return total


def write_schedule(path, title, levels):
    """A drive schedule of up to eight levels, 60 periods of 2.45 GHz each, with its top level for stress."""
    pins = " ".join(f"pin{i}={pin}" for i, pin in enumerate(levels))
    Path(path).write_text(f"* {title}\n.param f0=2.45g periods=60 t_first=0 t_level={{periods/f0}}\n.param {pins}\n"
                          f".param pin_stress={levels[-1]} n_levels={len(levels)}\n")
    return Path(path)


def levels_of(wave, drive, supplies, probes=()):
    """Per drive level: pin_dbm, pout_dbm, pdc_w and each probe's fundamental amplitude (V)."""
    t, out = wave["time"], column(wave, "rfout")
    power = supply_watts(wave, supplies)
    found = []
    for k, pin in enumerate(drive["levels"]):
        end = drive["t_first"] + (k + 1) * drive["t_level"]
        start = end - SETTLED_CYCLES / drive["f0"]
        level = {"pin_dbm": pin, "pout_dbm": rf.pout_dbm(t, out, drive["f0"], start, SETTLED_CYCLES),
                 "pdc_w": rf.mean(t, power, start, end)}
        for name, fragments in probes:
            level[name] = abs(rf.harmonic(t, column(wave, *fragments[:1]) - (column(wave, *fragments[1:]) if len(fragments) > 1 else 0),
                                          drive["f0"], start, SETTLED_CYCLES))
        found.append(level)
    return found


def emit(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise rf.MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def positive_env(name, what, needed_for):
    """A positive figure from signoff's environment; a missing or garbled one ends the post."""
    text = os.environ.get(name)
    if text is None:
        raise rf.MeasureError(f"{name} is not set: {needed_for}")
    try:
        value = float(text)
    except ValueError:
        raise rf.MeasureError(f"{name} = {text!r} is not a {what}") from None
    if not math.isfinite(value) or value <= 0:
        raise rf.MeasureError(f"{name} = {text!r} is not a {what}")
    return value


def supply_volts(name):
    return positive_env(name, "voltage", "the supply power needs the corner's voltage")


def supplies_from_env(vdig=True):
    """Supply sources of the decks and their voltages: vvdd, and vvdig where the deck has the logic supply."""
    found = {"vvdd": supply_volts("SIGNOFF_VDD")}
    if vdig:
        found["vvdig"] = supply_volts("SIGNOFF_VDIG")
    return found


# gate probes
GATE_PROBES = (("drv_amp_v", ("v(op)", "v(on)")), ("m1_gate_amp_v", ("xcore.g1p0",)))
# the core deck's own name for the gate, so a wave of the whole path is refused
CORE_PROBES = (("drv_amp_v", ("v(op)", "v(on)")), ("m1_gate_amp_v", ("v(xcore.g1p0)",)))
STRESS_MARGIN_DB = 3.0
RATED_DBM = 3.0
CORE_DRIVE = ROOT / "tb" / "core_drive.spice"
STEP_DRIVE = ROOT / "tb" / "step_drive.spice"
STEP_LOW = ROOT / "tb" / "step_low.spice"
SETTINGS = (3, 2, 1, 0)   # pwr, full first


def past_compression(drive, found, what):
    """The schedule's top level must reach P1dB's drive + 3 dB."""
    if drive["levels"][-1] < found["pin1db_dbm"] + STRESS_MARGIN_DB - 1e-6:
        raise rf.MeasureError(f"the top level {drive['levels'][-1]:.2f} dBm is under P1dB's drive "
                              f"{found['pin1db_dbm']:.2f} dBm + {STRESS_MARGIN_DB:.0f} dB: {what}")


def compression_figures(found):
    keys = ("p1db_dbm", "pae_pct", "gain_db", "gain_next_db", "pin1db_dbm", "drv_amp_v", "m1_gate_amp_v")
    return {key: found[key] for key in keys}


def peaks(wave, prefix):
    """The peak of each column whose name starts with prefix, by the rest of its name; none is an error."""
    found = {name[len(prefix):]: float(np.max(values)) for name, values in wave.items() if name.startswith(prefix)}
    if not found:
        raise rf.MeasureError(f"the deck wrote no {prefix} stress column")
    return found


def compression(folder):
    """P1dB, PAE, gain and the output stage's worst stress over the stepped run."""
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = schedule()
    found = rf.compression(levels_of(wave, drive, supplies_from_env(), GATE_PROBES))
    ratios = peaks(wave, "s_")
    past_compression(drive, found, "no stress past compression")
    worst, ratio = rf.worst(ratios)
    print(f"* worst output stage stress: {worst}")
    emit(compression_figures(found) | {"stress_ratio": ratio})


def core(folder):
    """The output stage alone on its own schedule (no logic supply)."""
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = schedule(CORE_DRIVE)
    found = rf.compression(levels_of(wave, drive, supplies_from_env(vdig=False), CORE_PROBES))
    past_compression(drive, found, "the core's schedule stops short")
    emit(compression_figures(found))


def stress(folder):
    """Worst drain (s_*) and oxide (o_*) ratios over the whole run, driven 3 dB or more past P1dB."""
    drive = schedule()
    stress_figures(rf.read_wrdata(folder / "wave.txt"), drive, drive["pin_stress"])


def stress_figures(wave, drive, pin_stress):
    """Print the stress figures of one run whose stress phase was driven at pin_stress (dBm)."""
    found = rf.compression(levels_of(wave, drive, supplies_from_env()))
    if pin_stress < found["pin1db_dbm"] + STRESS_MARGIN_DB - 1e-6 or pin_stress < RATED_DBM - 1e-6:
        raise rf.MeasureError(f"the stress phase is driven at {pin_stress:.2f} dBm, under P1dB's drive "
                              f"{found['pin1db_dbm']:.2f} dBm + 3 dB or the rated +3 dBm")
    ratios, oxide = peaks(wave, "s_"), peaks(wave, "o_")
    worst, ratio = rf.worst(ratios)
    print(f"* worst drain stress: {worst}; worst oxide stress: {rf.worst(oxide)[0]}")
    figures = {"ratio": ratio, "oxide_ratio": rf.worst(oxide)[1], "pin1db_dbm": found["pin1db_dbm"], "pin_stress_dbm": pin_stress}
    figures |= {f"ratio_{name}": value for name, value in sorted(ratios.items())}
    figures |= {f"oxide_{name}": value for name, value in sorted(oxide.items())}
    emit(figures)


def wake(folder):
    """On time, output power, bias settling, and g2 at release and against vg2c, on running means."""
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = schedule()
    t, en, fc = wave["time"], column(wave, "(en)"), column(wave, "fc_hv")
    t_en = rf.crossing(t, en, 0.5 * en.max())
    t_release = rf.crossing(t, fc, 0.5 * fc.max(), rising=False, after=t_en)
    on, final = rf.on_time(t, column(wave, "rfout"), drive["f0"], t_en)
    period = 1.0 / drive["f0"]
    nodes = [name for name in wave if name.startswith("v(") and not any(part in name for part in ("rfout", "(en)", "_hv"))]
    if not nodes:
        raise rf.MeasureError("no bias node was written")
    # an off slice's gate is held at VSS, so slice k's gate counts only where its control ends high
    for name in list(nodes):
        gate = re.search(r"xcore\.g1[pn]([1-9])\)$", name)
        if gate and column(wave, f".sl{gate[1]}_hv)")[-1] < 0.5 * fc.max():
            nodes.remove(name)
    settles = {name: rf.settle_time(t, wave[name], period, t_en, 0.02) for name in nodes}
    slowest, settle = rf.worst(settles)
    print(f"* slowest bias node: {slowest}")

    def mean_at(name, when):
        grid, means = rf.running_mean(t, wave[name], period)
        return float(np.interp(when, grid, means))

    target = mean_at(next(name for name in nodes if "xcore.vg2c" in name), t[-1])
    sides = [name for name in nodes if "xcore.g2" in name]
    if len(sides) != 2:
        raise rf.MeasureError(f"expected g2 of both sides, found {sides}")
    at_release = {name: 100 * abs(mean_at(name, t_release) / mean_at(name, t[-1]) - 1) for name in sides}
    against_target = {name: 100 * abs(mean_at(name, t[-1]) / target - 1) for name in sides}
    emit({"on_ns": on * 1e9, "pout_dbm": final, "bias_settle_ns": settle * 1e9,
          "release_ns": (t_release - t_en) * 1e9, "g2_release_err_pct": rf.worst(at_release)[1],
          "g2_target_err_pct": rf.worst(against_target)[1]})


def harmonic(folder):
    """Second and third harmonics into the 50 ohm load at the rated drive, in dBm and against the fundamental."""
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = schedule()
    t, out = wave["time"], column(wave, "rfout")
    start = t[-1] - SETTLED_CYCLES / drive["f0"]
    first, second, third = (abs(rf.harmonic(t, out, drive["f0"], start, SETTLED_CYCLES, order, points_per_cycle=128))
                            for order in (1, 2, 3))
    if min(first, second, third) <= 0:
        raise rf.MeasureError("no fundamental, second or third harmonic")
    watts = {name: amplitude ** 2 / (2 * rf.R_LOAD) for name, amplitude in (("pout", first), ("h2", second), ("h3", third))}
    emit({"pout_dbm": rf.dbm(watts["pout"]), "h2_dbm": rf.dbm(watts["h2"]), "h2_dbc": 20 * math.log10(second / first),
          "h3_dbm": rf.dbm(watts["h3"]), "h3_dbc": 20 * math.log10(third / first)})


def at_level(levels, pin, key):
    """A figure at the level driven at exactly pin dBm; the schedule must hold that level."""
    hits = [level[key] for level in levels if abs(level["pin_dbm"] - pin) < 1e-6]
    if len(hits) != 1:
        raise rf.MeasureError(f"the schedule has no level at {pin:.2f} dBm")
    return hits[0]


def pae_pct(level):
    return 100.0 * (10 ** (level["pout_dbm"] / 10) - 10 ** (level["pin_dbm"] / 10)) * 1e-3 / level["pdc_w"]


def backed_off_pae(levels, pout):
    """Full power's PAE at output power pout from its drive sweep, interpolated in dBm against log PAE
    between the two levels around pout, the small-signal levels left out."""
    driven = levels[2:]
    outs = [level["pout_dbm"] for level in driven]
    if any(b <= a for a, b in zip(outs, outs[1:])):
        raise rf.MeasureError("full power's output does not rise with its drive")
    if not outs[0] <= pout <= outs[-1]:
        raise rf.MeasureError(f"{pout:.2f} dBm lies outside full power's sweep {outs[0]:.2f}..{outs[-1]:.2f} dBm")
    i = max(1, int(np.searchsorted(outs, pout)))
    below, above = driven[i - 1], driven[i]
    share = (pout - below["pout_dbm"]) / (above["pout_dbm"] - below["pout_dbm"])
    low, high = pae_pct(below), pae_pct(above)
    if low <= 0 or high <= 0:
        raise rf.MeasureError("a level of full power's sweep has no positive PAE")
    return math.exp(math.log(low) + share * (math.log(high) - math.log(low)))


def step_figures(waves, drives, supplies):
    """Each output-power setting at the rated drive against full power at the same corner, from one
    compression run a setting (waves and drives by setting, full power first): the step, PAE against full
    power backed off in drive to the same output, the driver's amplitude and small-signal gain, and the
    stress and oxide ratios of both stages up to each run's top level."""
    probes = (("drv_amp_v", ("v(op)", "v(on)")),)
    paths = {setting: levels_of(waves[setting], drives[setting], supplies, probes) for setting in SETTINGS}
    full = paths[SETTINGS[0]]
    found = rf.compression(full)
    figures = {"pin1db_dbm": found["pin1db_dbm"], "p1db_dbm": found["p1db_dbm"]}
    full_out = at_level(full, RATED_DBM, "pout_dbm")
    full_amp = at_level(full, RATED_DBM, "drv_amp_v")
    gains, deviations, stresses, oxides = {}, {}, {}, {}
    for setting in SETTINGS:
        levels, name = paths[setting], f"pwr{setting}"
        past_compression(drives[setting], found, f"pwr = {setting} is not driven 3 dB past full power's compression")
        rated = next((level for level in levels if abs(level["pin_dbm"] - RATED_DBM) < 1e-6), None)
        if rated is None:
            raise rf.MeasureError(f"the pwr = {setting} schedule has no level at {RATED_DBM:.2f} dBm")
        figures[f"pout_dbm_{name}"] = rated["pout_dbm"]
        figures[f"pae_pct_{name}"] = pae_pct(rated)
        figures[f"pdc_mw_{name}"] = 1e3 * rated["pdc_w"]
        ratios = {f"{prefix}{name}": value for prefix in ("s_", "d_") for name, value in peaks(waves[setting], prefix).items()}
        stresses[name] = figures[f"stress_ratio_{name}"] = rf.worst(ratios)[1]
        oxides[name] = figures[f"oxide_ratio_{name}"] = rf.worst(peaks(waves[setting], "o_"))[1]
        print(f"* {name}: worst stress {rf.worst(ratios)[0]}, worst oxide {rf.worst(peaks(waves[setting], 'o_'))[0]}")
        if setting == SETTINGS[0]:
            continue
        figures[f"step_db_{name}"] = rated["pout_dbm"] - full_out
        backed = figures[f"pae_backoff_pct_{name}"] = backed_off_pae(full, rated["pout_dbm"])
        gains[name] = figures[f"pae_gain_pts_{name}"] = pae_pct(rated) - backed
        if abs(levels[0]["pin_dbm"] - full[0]["pin_dbm"]) > 1e-6:
            raise rf.MeasureError(f"the pwr = {setting} schedule starts at another level than full power's")
        amp = figures[f"drv_amp_db_{name}"] = 20 * math.log10(rated["drv_amp_v"] / full_amp)
        small = figures[f"drv_gain_db_{name}"] = 20 * math.log10(levels[0]["drv_amp_v"] / full[0]["drv_amp_v"])
        deviations[name] = max(abs(amp), abs(small))
    figures["pae_gain_pts"] = -rf.worst({name: -value for name, value in gains.items()})[1]
    figures["drv_dev_db"] = rf.worst(deviations)[1]
    figures["stress_ratio"] = rf.worst(stresses)[1]
    figures["oxide_ratio"] = rf.worst(oxides)[1]
    emit(figures)


def step_schedule(setting):
    """Full power sweeps its drive for the backed-off PAE; a lower setting needs its reference, +3 dBm and the top."""
    return STEP_DRIVE if setting == SETTINGS[0] else STEP_LOW


def step(folder):
    """The step bench's four runs, one a setting, each in its folder pwrN under folder."""
    waves, drives = {}, {}
    for setting in SETTINGS:
        waves[setting] = rf.read_wrdata(folder / f"pwr{setting}" / "wave.txt")
        drives[setting] = schedule(step_schedule(setting))
    step_figures(waves, drives, supplies_from_env())


def run_command(name, work):
    """A command bench's body in $SIGNOFF_DIR: a figure that cannot be had ends it with exit 1."""
    try:
        work(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except rf.MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    benches = {"compression": compression, "stress": stress, "wake": wake, "harmonic": harmonic, "core": core,
               "step": step}
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(__doc__, file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        benches[argv[1]](folder)
    except rf.MeasureError as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
