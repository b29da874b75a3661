"""Datasheet curves at tt from a run of the compression, wake and step benches.

    python3 doc/plots.py RUNS_FOLDER [OUT_FOLDER]

RUNS_FOLDER is the --out folder of `signoff sim signoff/sbpa.toml compression wake step --corner tt`. The step
curves run the compression deck once more at each output-power setting, in RUNS_FOLDER/curves, with the step
bench's header and cells.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import model  # noqa: E402
import post  # noqa: E402
import rf  # noqa: E402

RUN = "signoff sim signoff/sbpa.toml {bench} --corner tt (extracted core)"
# two runs a setting, 1 dB steps from -1 to +7 dBm around the rated +3 dBm
CURVE_LEVELS = ((-20, -15, -10, -6, -3, -1, 0, 1), (1, 2, 3, 4, 5, 6, 7, 9))
SIMULATIONS = 2
COLOURS = {3: "tab:blue", 2: "tab:orange", 1: "tab:green", 0: "tab:red"}
NAMES = {3: "pwr = 3, full", 2: "pwr = 2, -3 dB", 1: "pwr = 1, -6 dB", 0: "pwr = 0, -9 dB"}


def compression(folder, out):
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = post.schedule()
    levels = post.levels_of(wave, drive, {"vvdd": 3.3, "vvdig": 1.8})
    found = rf.compression(levels)
    pin = np.array([level["pin_dbm"] for level in levels])
    pout = np.array([level["pout_dbm"] for level in levels])
    pdc = np.array([level["pdc_w"] for level in levels])
    pae = 100 * (10 ** (pout / 10) - 10 ** (pin / 10)) * 1e-3 / pdc
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.0), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(pin, pout, "o-", color="tab:blue")
    top.axhline(found["p1db_dbm"], color="tab:blue", lw=0.6, ls=":")
    top.axvline(found["pin1db_dbm"], color="grey", lw=0.6, ls=":")
    top.set_ylabel("Pout into 50 ohm (dBm)", color="tab:blue")
    right = top.twinx()
    right.plot(pin, pout - pin, "s--", color="tab:red")
    right.set_ylabel("transducer gain (dB)", color="tab:red")
    top.set_title(f"P1dB {found['p1db_dbm']:.1f} dBm, gain {found['gain_db']:.1f} dB, "
                  f"PAE at P1dB {found['pae_pct']:.1f} %, tt 3.3 V 27 C\n" + RUN.format(bench="compression"), fontsize=8)
    bottom.plot(pin, pae, "^-", color="tab:green")
    bottom.axvline(found["pin1db_dbm"], color="grey", lw=0.6, ls=":")
    bottom.set_ylabel("PAE (%)", color="tab:green")
    bottom.set_xlabel("available input power (dBm)")
    figure.tight_layout()
    figure.savefig(out / "compression_tt.png")
    plt.close(figure)


def wake(folder, linear, out):
    """The wake at the rated drive from folder, with the output of the linear-drive run in linear."""
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = post.schedule()
    t = wave["time"]
    en = post.column(wave, "(en)")
    t_en = rf.crossing(t, en, 0.5 * en.max())
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=100, sharex=True)
    for run, label in ((wave, "+3 dBm in"), (rf.read_wrdata(linear / "wave.txt"), "-20 dBm in")):
        start = rf.crossing(run["time"], post.column(run, "(en)"), 0.5 * en.max())
        ends, power = rf.power_envelope(run["time"], post.column(run, "rfout"), drive["f0"])
        top.plot((ends - start) * 1e9, np.maximum(power, -20), label=label)
    top.set_ylabel("Pout (dBm)")
    top.legend(fontsize=7, loc="lower right")
    top.set_title("wake: EN at 0 ns, FCCNT = 2 at 64 MHz, tt 3.3 V 27 C\n" + RUN.format(bench="wake"), fontsize=8)
    for fragment, label in (("xcore.g2p", "g2 (cascode gate)"), ("xcore.vgr", "vgr"), ("xcore.g1p0", "M1 gate"),
                            ("xrf.vcasd", "driver vcasd"), ("xrf.vcm", "driver vcm")):
        grid, means = rf.running_mean(t, post.column(wave, fragment), 1 / drive["f0"])
        bottom.plot((grid - t_en) * 1e9, means, label=label)
    bottom.set_ylabel("one-period mean at +3 dBm (V)")
    bottom.set_xlabel("time from EN (ns)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.set_xlim(-20, 150)
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png")
    plt.close(figure)


def step_runs(run, folder):
    """The compression deck at each setting over CURVE_LEVELS, SIMULATIONS at a time, in folder, with the
    header and cells of run (a step bench's folder)."""
    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"] = str(run / "header.spice"), str(run / "cells.spice")
    supplies = model.header_params(run / "header.spice")
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for k, levels in enumerate(CURVE_LEVELS):
        schedule = post.write_schedule(folder / f"curve_drive_{k}.spice", f"step curve schedule {k}", levels)
        for setting in post.SETTINGS:
            deck = post.corner_deck(post.ROOT / "tb" / "compression.sp", supplies, f"step curve {k} at pwr = {setting}",
                                    schedule, params={"setting": str(setting)})
            decks.append((f"pwr{setting}_{k}", deck))
    with ThreadPoolExecutor(SIMULATIONS) as pool:
        list(pool.map(lambda named: post.simulate(folder, *named), decks))


def step_levels(run, folder):
    """Each setting's levels over its runs, lowest drive first. A later run's first level repeats the last
    of the run before and is left out: driven hard straight from the operating point, it is still 0.04 dB
    short of settled at its end."""
    supplies = model.header_params(run / "header.spice")
    found = {}
    for setting in post.SETTINGS:
        levels = []
        for k in range(len(CURVE_LEVELS)):
            wave = rf.read_wrdata(folder / f"pwr{setting}_{k}" / "wave.txt")
            levels += post.levels_of(wave, post.schedule(folder / f"curve_drive_{k}.spice"), supplies)[1 if k else 0:]
        found[setting] = levels
    return found


def step(run, folder, out):
    paths = step_levels(run, folder)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 5.0), dpi=100)
    rated = {}
    for setting, levels in paths.items():
        pin = np.array([level["pin_dbm"] for level in levels])
        pout = np.array([level["pout_dbm"] for level in levels])
        pae = np.array([post.pae_pct(level) for level in levels])
        at = int(np.argmin(np.abs(pin - post.RATED_DBM)))
        rated[setting] = pout[at], pae[at]
        colour = COLOURS[setting]
        top.plot(pin, pout, "o-", ms=3, color=colour, label=NAMES[setting])
        top.plot(pin[at], pout[at], "D", ms=7, color=colour, markeredgecolor="black")
        if setting == post.SETTINGS[0]:
            bottom.plot(pout, pae, "-", lw=5, alpha=0.35, color=colour, label="pwr = 3, drive backed off")
        else:
            bottom.plot(pout, pae, "o-", ms=3, lw=1, color=colour, label=NAMES[setting])
        bottom.plot(pout[at], pae[at], "D", ms=7, color=colour, markeredgecolor="black", zorder=3)
    top.axvline(post.RATED_DBM, color="grey", lw=0.6, ls=":")
    top.set_ylabel("Pout into 50 ohm (dBm)")
    top.set_xlabel("available input power (dBm)")
    top.legend(fontsize=7, loc="lower right")
    top.set_title("output-power step, tt 3.3 V 27 C, diamonds at +3 dBm in\n"
                  "make plots: tb/compression.sp at each pwr (extracted core)", fontsize=8)
    bottom.set_ylabel("PAE (%)")
    bottom.set_xlabel("Pout into 50 ohm (dBm)")
    bottom.set_ylim(bottom=0)
    bottom.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "step_tt.png")
    plt.close(figure)

    full = rated[post.SETTINGS[0]][0]
    figures = {}
    for setting, (pout, pae) in rated.items():
        figures |= {f"pout_dbm_pwr{setting}": pout, f"pae_pct_pwr{setting}": pae}
        if setting != post.SETTINGS[0]:
            figures[f"step_db_pwr{setting}"] = pout - full
    post.emit(figures)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    runs = Path(argv[1]).resolve() / "spec"
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "doc"
    compression(runs / "compression" / "tt", out)
    wake(runs / "wake" / "tt", runs / "wake" / "tt_pin_-20", out)
    curves = runs.parent / "curves"
    step_runs(runs / "step" / "tt", curves)
    step(runs / "step" / "tt", curves, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
