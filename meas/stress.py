"""The stress bench's two-pass search: the stress phase is driven at max(Pin,1dB + 3 dB, rated +3 dBm).

Run by signoff as a command bench, once for each corner, in $SIGNOFF_DIR:
  1. tb/stress.sp with the stress phase at the rated +3 dBm; meas/post.py's stress figures need
     the stress drive to be at least P1dB's drive + 3 dB, which that run's own stepped search gives;
  2. where it is not, tb/stress.sp again with the stress phase at P1dB's drive + 3 dB.
The deck is the same text that `signoff sim` would run, with the tool's header (models, corner,
temperature) and the cells' netlist included in place of its own .lib line. Prints the figures of
meas/post.py's stress; exits non-zero when a simulation fails or a figure cannot be judged.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import post  # noqa: E402
import rf  # noqa: E402

ROOT = HERE.parent
DECK = ROOT / "tb" / "stress.sp"
RATED_DBM = 3.0
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")


def deck_text(pin_stress):
    """tb/stress.sp for this corner: the tool's header and netlist in place of the .lib line, project
    files written in, and the corner's supplies and the stress drive in place of the deck's defaults
    (ngspice evaluates a parameter where it is defined, so each is defined once)."""

    def written(path):
        for line in path.read_text().split("\n"):
            include = re.match(r"(?i)\.include\s+(\S+)", line)
            if include:
                yield from written((path.parent / include[1]).resolve())
            elif re.match(r"(?i)\.param\s+vdd\s*=", line):
                yield f".param vdd={os.environ['SIGNOFF_VDD']} vdig={os.environ['SIGNOFF_VDIG']}"
            elif re.match(r"(?i)\.param\s+pin_stress\s*=", line):
                yield f".param pin_stress={pin_stress:.4f}"
            elif not re.match(r"(?i)(\.lib\s|\.end\s*$)", line):
                yield line

    body = list(written(DECK))[1:]
    head = [f"* stress pass at pin_stress = {pin_stress:.3f} dBm",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(head + body + [".end"]) + "\n"


def simulate(folder, pin_stress):
    (folder / "stress_run.sp").write_text(deck_text(pin_stress))
    done = subprocess.run(["ngspice", "-b", "stress_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise rf.MeasureError(f"ngspice failed at pin_stress = {pin_stress:.2f} dBm; see {folder / 'stress_run.log'}")
    return rf.read_wrdata(folder / "wave.txt")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        drive = post.schedule()
        wave = simulate(folder, RATED_DBM)
        found = rf.compression(post.levels_of(wave, drive, post.supplies_from_env()))
        needed = max(found["pin1db_dbm"] + 3.0, RATED_DBM)
        if needed > RATED_DBM:
            print(f"* P1dB's drive is {found['pin1db_dbm']:.2f} dBm: the stress phase runs again at {needed:.2f} dBm")
            wave = simulate(folder, needed)
        post.stress_figures(wave, drive, needed)
    except rf.MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
