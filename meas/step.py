"""The step bench: tb/compression.sp once at each output-power setting, then the step's figures."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import post  # noqa: E402

DECK = post.ROOT / "tb" / "compression.sp"


def simulate(folder, setting, supplies):
    deck = post.corner_deck(DECK, supplies, f"compression at pwr = {setting}", schedule=post.step_schedule(setting),
                            params={"setting": str(setting)})
    post.simulate(folder, f"pwr{setting}", deck)


def bench(folder):
    supplies = post.supplies_from_env()
    for setting in post.SETTINGS:
        simulate(folder, setting, supplies)
    post.step(folder)


if __name__ == "__main__":
    sys.exit(post.run_command("step", bench))
