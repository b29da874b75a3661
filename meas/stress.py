"""The stress bench: tb/stress.sp at pin_stress, run again at P1dB's drive + 3 dB when that is higher."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import post  # noqa: E402
import rf  # noqa: E402

ROOT = HERE.parent
DECK = ROOT / "tb" / "stress.sp"


def simulate(folder, pin_stress, supplies):
    deck = post.corner_deck(DECK, supplies, f"stress pass at pin_stress = {pin_stress:.3f} dBm",
                            params={"pin_stress": f"{pin_stress:.4f}"})
    return post.simulate(folder, "stress_run", deck)


def bench(folder):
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


if __name__ == "__main__":
    sys.exit(post.run_command("stress", bench))
