"""Datasheet curves at tt from a run of the compression and wake benches.

    python3 doc/plots.py RUNS_FOLDER [OUT_FOLDER]

RUNS_FOLDER is the --out folder of `signoff sim signoff/sbpa.toml compression wake --corner tt`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import post  # noqa: E402
import rf  # noqa: E402

RUN = "signoff sim signoff/sbpa.toml {bench} --corner tt (extracted core)"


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


def wake(folder, out):
    wave = rf.read_wrdata(folder / "wave.txt")
    drive = post.schedule()
    t = wave["time"]
    en = post.column(wave, "(en)")
    t_en = rf.crossing(t, en, 0.5 * en.max())
    ends, power = rf.power_envelope(t, post.column(wave, "rfout"), drive["f0"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=100, sharex=True)
    top.plot((ends - t_en) * 1e9, np.maximum(power, -20), color="tab:blue")
    top.set_ylabel("Pout (dBm)")
    top.set_title("wake: EN at 0 ns, FCCNT = 2 at 64 MHz, +3 dBm in, tt 3.3 V 27 C\n" + RUN.format(bench="wake"), fontsize=8)
    for fragment, label in (("xcore.g2p", "g2 (cascode gate)"), ("xcore.vgr", "vgr"), ("xcore.g1p", "M1 gate"),
                            ("xrf.vcasd", "driver vcasd"), ("xrf.vcm", "driver vcm")):
        grid, means = rf.running_mean(t, post.column(wave, fragment), 1 / drive["f0"])
        bottom.plot((grid - t_en) * 1e9, means, label=label)
    bottom.set_ylabel("one-period mean (V)")
    bottom.set_xlabel("time from EN (ns)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.set_xlim(-20, 150)
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png")
    plt.close(figure)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    runs = Path(argv[1]) / "spec"
    out = Path(argv[2]) if len(argv) == 3 else ROOT / "doc"
    compression(runs / "compression" / "tt", out)
    wake(runs / "wake" / "tt", out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
