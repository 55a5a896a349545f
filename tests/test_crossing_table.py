import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossing_table.py"
CASE = Path(__file__).resolve().parent / "cases" / "crossings"
RUN_TIME = 1796113800  # 2026-12-01 08:30 UTC, the date in expected.rst


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    os.utime(folder / "run" / "report.json", (RUN_TIME, RUN_TIME))
    return folder


def append(path, line):
    path.write_text(path.read_text() + line)


def generate(folder):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "run", "--config", "small_crossings.toml", "--out", "note.rst"],
        cwd=folder, capture_output=True, text=True,
    )


def test_known_table(case):
    result = generate(case)
    assert result.returncode == 0, result.stderr
    assert (case / "note.rst").read_text() == (CASE / "expected.rst").read_text()


def test_miss_is_shown(case):
    assert generate(case).returncode == 0
    note = (case / "note.rst").read_text()
    assert "     - -40.5 (miss)\n     - -16.2\n     - miss\n" in note
    assert "- transimpedance.error_pct at hot, 3 nA range: -40.5 % against -40 to 40 %, outside by 0.5 %." in note


def test_failed_run_is_shown(case):
    assert generate(case).returncode == 0
    note = (case / "note.rst").read_text()
    assert "     - no value\n     - no value\n     - failed\n" in note
    assert "decision_plus_1mv: 1 of 2 runs gave no value" in note


@pytest.mark.parametrize("damage", [
    lambda folder: (folder / "run" / "spec" / "values.csv").unlink(),
    lambda folder: (folder / "run" / "report.json").unlink(),
    lambda folder: (folder / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ntransimpedance,hot full_scale_na=3,abc,%,schematic\n"),
    lambda folder: (folder / "run" / "spec" / "values.csv").write_text("transimpedance;hot;-40.5\n"),
    lambda folder: append(folder / "run" / "spec" / "values.csv", "noise,hot,2.4,pA,schematic\n"),
    lambda folder: (folder / "run" / "report.json").write_text('{"name": "small_crossings", "verdict": '),
    lambda folder: (folder / "run" / "report.json").write_text('{"name": "small_crossings", "checks": {}}'),
], ids=["values missing", "report missing", "value not a number", "values without header", "value of another row", "report cut short", "report without spec"])
def test_bad_input_fails(case, damage):
    damage(case)
    result = generate(case)
    assert result.returncode != 0
    assert "crossing_table:" in result.stderr
    assert not (case / "note.rst").exists()


def test_passed_row_without_value_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if "cold," not in line or "integrator" not in line))
    assert generate(case).returncode != 0


def test_stale_limits_fail(case):
    config = case / "small_crossings.toml"
    config.write_text(config.read_text().replace("min = 55", "min = 60"))
    result = generate(case)
    assert result.returncode != 0
    assert "run it again" in result.stderr


def test_drawn_cells_are_named_as_extracted(case):
    append(case / "small_crossings.toml", '\n[[cell]]\nname = "preamp"\nlayout = "build/gds/preamp.gds"\nparasitics = "c"\n')
    done = generate(case)
    assert done.returncode == 0, done.stderr
    note = " ".join((case / "note.rst").read_text().split())
    assert "The drawn cells (preamp) were simulated from their extracted layouts" in note
    assert "none from an extracted layout" not in note


def test_configured_runs_name_the_drawn_cells(case):
    append(case / "small_crossings.toml", '\n[[cell]]\nname = "preamp"\nlayout = "build/gds/preamp.gds"\nparasitics = "c"\n')
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace(",schematic", ",configured", 1))
    done = generate(case)
    assert done.returncode == 0, done.stderr
    note = " ".join((case / "note.rst").read_text().split())
    assert "The drawn cells (preamp) were simulated from their extracted layouts" in note
    assert "these netlists" not in note
