import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "recovery.py"

VDD = 1.2
REST = 0.525  # vcm plus the 75 mV shift


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def record(path, bits_of_cycle, cycles=330, event_us=20.225, late_us=None):
    """A 1 MHz record of 20 samples a cycle. The clock rises at (n + 0.475) us by interpolation, and
    the bit of cycle n, bits_of_cycle(n), is held from n us to n + 1 us. The marker column steps
    from 0 to 1 at event_us. At zero input the transfer puts vp at REST, which calls for a density
    of exactly 0.5, and the vp column stays at REST."""
    index = np.arange(20 * cycles + 1)
    time = index / 20 * 1e-6
    clock = np.where(index % 20 >= 10, VDD, 0.0)
    bits = np.array([VDD * bits_of_cycle(n) for n in index // 20])
    names = ["time", "marker", "clock", "reference", "vp", "bits"]
    columns = [time, np.where(time > event_us * 1e-6, 1.0, 0.0), clock, np.full_like(time, 0.45), np.full_like(time, REST), bits]
    if late_us is not None:
        names.append("late")
        columns.append(np.where(time > late_us * 1e-6, VDD, 0.0))
    write(path, names, np.column_stack(columns))


def transfer(path, ohms=100e6):
    write(path, ["i-sweep", "v(xdut.vp)"], [[-1.5e-9, REST + 1.5e-9 * ohms], [1.5e-9, REST - 1.5e-9 * ohms]])


def run(data, sweep, *extra):
    words = [data, "--transfer", sweep, "--event", "marker=0.5", "--input", 0, "--full-scale", "3e-9",
             "--vdd", VDD, "--shift", 0.075, "--span", 1.02, *extra]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, words)], capture_output=True, text=True)


def figures(done):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


def settling(first_right):
    """All ones up to cycle first_right, then alternating from a one."""
    return lambda n: 1 if n < first_right else (n - first_right + 1) % 2


# KNOWN ANSWER

@pytest.mark.parametrize("ohms, lead", [(100e6, 4), (50e6, 2), (200e6, 8)])
def test_recovery_known_answer(tmp_path, ohms, lead):
    # A window that starts j cycles early holds j + ceil((256 - j) / 2) ones, (j + 1) // 2 over 128.
    # One count is 0.39% of the density, so 1.33% of full scale at 100 MOhm: two counts pass and
    # three fail, which admits j = 4. Half the transimpedance doubles the error (j = 2), twice it halves it (j = 8).
    record(tmp_path / "run.dat", settling(60))
    transfer(tmp_path / "transfer.dat", ohms)
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["event_us"] == pytest.approx(20.225, abs=1e-6)
    assert values["window_start_us"] == pytest.approx(60 - lead + 0.475, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(60 - lead + 256 + 0.475 - 20.225, abs=1e-6)
    assert values["density"] == pytest.approx((128 + (lead + 1) // 2) / 256)
    assert values["expected_density"] == pytest.approx(0.5)


def test_right_from_the_first_window(tmp_path):
    record(tmp_path / "run.dat", lambda n: n % 2)
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode == 0, done.stderr
    assert figures(done)["recovery_us"] == pytest.approx(20.475 + 256 - 20.225, abs=1e-6)


def spread(density):
    """Ones spread evenly at the given density, as a first-order loop gives them."""
    return lambda n: int(np.floor((n + 1) * density) - np.floor(n * density))


@pytest.mark.parametrize("applied, right", [(0.3e-9, True), (0.0, False), (-0.3e-9, False), (0.6e-9, False)])
def test_window_is_judged_against_the_applied_input(tmp_path, applied, right):
    # +0.3 nA at 100 MOhm settles vp 30 mV below REST, which calls for 0.5 + 0.03 / 1.02 of ones.
    # Zero input, the opposite sign or twice the input miss it by 10% or 20% of full scale.
    record(tmp_path / "run.dat", spread(0.5 + 0.03 / 1.02))
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat", "--input", applied)
    assert (done.returncode == 0) == right, done.stderr
    if right:
        values = figures(done)
        assert values["expected_density"] == pytest.approx(0.5 + 0.03 / 1.02)
        assert values["recovery_us"] == pytest.approx(20.475 + 256 - 20.225, abs=1e-6)


def test_repeated_time_is_read(tmp_path):
    record(tmp_path / "run.dat", settling(60))
    transfer(tmp_path / "transfer.dat")
    lines = (tmp_path / "run.dat").read_text().splitlines()
    lines[2000:2000] = [lines[2000]] * 3
    (tmp_path / "run.dat").write_text("\n".join(lines) + "\n")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode == 0, done.stderr
    assert figures(done)["recovery_us"] == pytest.approx(56 + 256 + 0.475 - 20.225, abs=1e-6)


def test_event_is_the_latest_of_its_columns(tmp_path):
    record(tmp_path / "run.dat", lambda n: n % 2, late_us=30.225)
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat", "--event", "late=0.5")
    assert done.returncode == 0, done.stderr
    values = figures(done)
    assert values["event_us"] == pytest.approx(30.225, abs=1e-6)
    assert values["recovery_us"] == pytest.approx(30.475 + 256 - 30.225, abs=1e-6)


# FAILURES

def test_never_right_fails(tmp_path):
    record(tmp_path / "run.dat", lambda n: 1)
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode != 0
    assert "recovery_us" not in done.stdout
    assert "no 256-cycle window" in done.stderr


def test_right_too_late_for_a_whole_window_fails(tmp_path):
    record(tmp_path / "run.dat", settling(100))
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode != 0 and "recovery_us" not in done.stdout


def test_missing_file_fails(tmp_path):
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "absent.dat", tmp_path / "transfer.dat")
    assert done.returncode != 0 and done.stdout == ""
    record(tmp_path / "run.dat", lambda n: n % 2)
    done = run(tmp_path / "run.dat", tmp_path / "absent.dat")
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("damage", ["row", "column", "header", "order", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    record(tmp_path / "run.dat", lambda n: n % 2)
    transfer(tmp_path / "transfer.dat")
    lines = (tmp_path / "run.dat").read_text().splitlines()
    if damage == "row":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "column":
        lines[500] = " ".join(lines[500].split()[:-1])
    elif damage == "header":
        lines[0] = lines[0].replace("bits", "dout")
    elif damage == "order":
        lines[2000], lines[2001] = lines[2001], lines[2000]
    else:
        lines = []
    (tmp_path / "run.dat").write_text("\n".join(lines) + "\n")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode != 0 and done.stdout == ""


def test_event_that_never_happens_fails(tmp_path):
    record(tmp_path / "run.dat", lambda n: n % 2, event_us=400)
    transfer(tmp_path / "transfer.dat")
    done = run(tmp_path / "run.dat", tmp_path / "transfer.dat")
    assert done.returncode != 0 and done.stdout == ""
