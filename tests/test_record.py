"""meas/record.py reads the figures that signoff sim runs printed, and refuses what it cannot read."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import record  # noqa: E402


def run(folder, case, corner, compression, samples):
    base = folder / case / corner / "spec"
    (base / "compression" / corner).mkdir(parents=True)
    (base / "compression" / corner / "post.log").write_text(
        "* worst output stage stress: cas_p\n" + "".join(f"{key} = {value}\n" for key, value in compression.items()))
    for number, figures in enumerate(samples, 1):
        where = base / "harmonic" / f"{corner}_sample_{number}"
        where.mkdir(parents=True)
        (where / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def sample(h2):
    return {"pout_dbm": 20.5, "h2_dbm": h2, "h2_dbc": h2 - 20.5, "h3_dbm": -5.0, "h3_dbc": -25.5}


def skew_runs(folder, corner, h2_by_skew):
    for skew, h2 in h2_by_skew.items():
        where = folder / "skew" / corner / "spec" / "harmonic" / f"{corner}_skew_{skew}"
        where.mkdir(parents=True)
        (where / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in sample(h2).items()))


def test_harmonics_table_takes_each_range(tmp_path):
    for case, h2 in (("trap", (-61.0, -70.0)), ("notrap", (-26.0, -28.5)), ("notrap3", (-60.0, -58.0))):
        run(tmp_path, case, "tt", {"p1db_dbm": 19.6, "pae_pct": 38.2}, [sample(value) for value in h2])
    skew_runs(tmp_path, "tt", {0.1: -27.0, 0.05: -33.5})
    out = tmp_path / "harmonics.md"
    record.harmonics(tmp_path, out, ["tt"])
    rows = [line for line in out.read_text().splitlines() if line.startswith("| tt")]
    assert rows[0].split(" | ")[5] == "-70.0 to -61.0"
    assert rows[1].split(" | ")[5] == "-28.5 to -26.0"
    assert rows[2].split(" | ")[5] == "-60.0 to -58.0"
    assert [row.split(" | ")[1] for row in rows[:3]] == ["both", "no 2f0 traps", "no 3f0 trap"]
    assert [row.split(" | ")[1:3] for row in rows[3:]] == [["5", "-33.5"], ["10", "-27.0"]]


def test_harmonics_refuse_a_missing_corner(tmp_path):
    run(tmp_path, "trap", "tt", {"p1db_dbm": 19.6, "pae_pct": 38.2}, [sample(-61.0)])
    with pytest.raises(record.RecordError, match="notrap"):
        record.harmonics(tmp_path, tmp_path / "out.md", ["tt"])


def test_harmonics_refuse_missing_unbalanced_runs(tmp_path):
    for case in ("trap", "notrap", "notrap3"):
        run(tmp_path, case, "tt", {"p1db_dbm": 19.6, "pae_pct": 38.2}, [sample(-61.0)])
    with pytest.raises(record.RecordError, match="unbalanced"):
        record.harmonics(tmp_path, tmp_path / "out.md", ["tt"])


def test_figures_refuse_a_log_without_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("error: harmonic: no fundamental\n")
    with pytest.raises(record.RecordError, match="no figure"):
        record.figures(log)
