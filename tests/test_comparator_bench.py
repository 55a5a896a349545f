import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comparator.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)

# SAMPLES
# The decision is read 250 ns after the rising edges at 1.5 us to 7.5 us.
RIGHT = {"minus_a": 0, "full_low": 0, "plus_a": 1, "full_high": 1, "minus_b": 0, "plus_b": 1}
PERIOD = {"minus_a": 1, "full_low": 2, "plus_a": 3, "full_high": 4, "minus_b": 5, "plus_b": 7}


def decision_lines():
    section = BENCH.read_text().split("* DECISIONS")[1].split("\n\n")[0]
    return [line for line in section.splitlines() if line.startswith(".meas")]


def run(tmp_path, levels, stop="8.5u"):
    """Prints the bench's decision figures for a decision node held at the given logic levels."""
    held = {PERIOD[name]: level for name, level in levels.items()}
    points = ["0 0"]
    for period in range(1, 9):
        volts = 1.2 * held.get(period, 0)
        points += [f"{period}.01u {volts}", f"{period + 1}u {volts}"]
    deck = "\n".join([
        "Decision figures of the comparator bench",
        ".param vdd=1.2",
        f"vdecision decision 0 pwl({' '.join(points)})",
        "rload decision 0 1k",
        f".tran 10n {stop}",
        *decision_lines(),
        ".end",
    ])
    (tmp_path / "decisions.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "decisions.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return dict(FIGURE.findall(done.stdout))


def test_right_decisions_pass(tmp_path):
    figures = run(tmp_path, RIGHT)
    assert float(figures["decision_1mv"]) == 1
    assert float(figures["decision_plus_1mv"]) == 1
    assert float(figures["decision_minus_1mv"]) == 0
    assert float(figures["decision_full_scale"]) == 1


@pytest.mark.parametrize("sample", ["plus_a", "plus_b", "minus_a", "minus_b"])
def test_one_wrong_small_decision_fails(tmp_path, sample):
    figures = run(tmp_path, dict(RIGHT, **{sample: 1 - RIGHT[sample]}))
    assert float(figures["decision_1mv"]) == 0
    assert float(figures["decision_full_scale"]) == 1


def test_swapped_sign_fails(tmp_path):
    figures = run(tmp_path, {name: 1 - level for name, level in RIGHT.items()})
    assert float(figures["decision_1mv"]) == 0
    assert float(figures["decision_plus_1mv"]) == 0
    assert float(figures["decision_minus_1mv"]) == 1


def test_run_that_ends_early_gives_no_figure(tmp_path):
    figures = run(tmp_path, RIGHT, stop="5u")
    assert figures["decision_1mv"] == "failed"
