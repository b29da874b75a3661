"""The stress bench: tb/stress.sp at pin_stress, run again at P1dB's drive + 3 dB when that is higher."""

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
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such vector")


def deck_text(pin_stress, supplies):
    """tb/stress.sp for this corner, with the tool's header and netlist in place of its .lib line.

    The supplies and the drive replace the deck's own .param lines rather than follow them, because
    ngspice evaluates a parameter where it is defined."""

    def written(path):
        for line in path.read_text().split("\n"):
            include = re.match(r"(?i)\.include\s+(\S+)", line)
            if include:
                yield from written((path.parent / include[1]).resolve())
            elif re.match(r"(?i)\.param\s+vdd\s*=", line):
                yield f".param vdd={supplies['vvdd']} vdig={supplies['vvdig']}"
            elif re.match(r"(?i)\.param\s+pin_stress\s*=", line):
                yield f".param pin_stress={pin_stress:.4f}"
            elif not re.match(r"(?i)(\.lib\s|\.end\s*$)", line):
                yield line

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise rf.MeasureError(f"{' and '.join(missing)} not set: run the bench through signoff")
    body = list(written(DECK))[1:]
    head = [f"* stress pass at pin_stress = {pin_stress:.3f} dBm",
            f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(head + body + [".end"]) + "\n"


def simulate(folder, pin_stress, supplies):
    (folder / "stress_run.sp").write_text(deck_text(pin_stress, supplies))
    done = subprocess.run(["ngspice", "-b", "stress_run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "stress_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILED.search(done.stdout + done.stderr):
        raise rf.MeasureError(f"ngspice failed at pin_stress = {pin_stress:.2f} dBm; see {folder / 'stress_run.log'}")
    return rf.read_wrdata(folder / "wave.txt")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        drive = post.schedule()
        supplies = post.supplies_from_env()
        driven = drive["pin_stress"]
        wave = simulate(folder, driven, supplies)
        found = rf.compression(post.levels_of(wave, drive, supplies))
        needed = max(found["pin1db_dbm"] + post.STRESS_MARGIN_DB, post.RATED_DBM)
        if needed > driven:
            print(f"* P1dB's drive is {found['pin1db_dbm']:.2f} dBm: the stress phase runs again at {needed:.2f} dBm")
            driven = needed
            wave = simulate(folder, driven, supplies)
        post.stress_figures(wave, drive, driven)
    except rf.MeasureError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
