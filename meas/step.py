"""The step bench: tb/compression.sp once at each output-power setting, then the step's figures."""

import os
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import post  # noqa: E402
import rf  # noqa: E402

DECK = post.ROOT / "tb" / "compression.sp"


def simulate(folder, setting, supplies):
    drive = post.STEP_DRIVE if setting == post.SETTINGS[0] else post.STEP_LOW
    deck = post.corner_deck(DECK, supplies, f"compression at pwr = {setting}", schedule=drive,
                            params={"setting": str(setting)})
    post.simulate(folder, f"pwr{setting}", deck)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supplies = post.supplies_from_env()
        for setting in post.SETTINGS:
            simulate(folder, setting, supplies)
        post.step(folder)
    except rf.MeasureError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
