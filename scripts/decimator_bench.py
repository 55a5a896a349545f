#!/usr/bin/env python3

import json
import math
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

# The cocotb runner hands this sys.path to the simulator's Python, which imports the tests from it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "decimator"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "sequencer"))
import parameters  # noqa: E402
from bench import BenchError, environment  # noqa: E402
import reference  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "decimator"
DECIMATOR = ROOT / "rtl" / "sinc2_decimator.sv"
LOGIC = [DECIMATOR, ROOT / "rtl" / "az_sequencer.sv", ROOT / "rtl" / "frontend_logic.sv"]
SOURCES = [ROOT / "model" / "modulator.sv", DECIMATOR, TESTBENCH / "decimator_top.sv"]
RESET_SOURCES = [TESTBENCH / "reset_tb.sv", *LOGIC]
TESTS = ("dc_inputs", "sine", "all_zeros", "all_ones")
SEQUENCER_TESTS = ("reset_and_start", "frames", "az_low", "az_drop", "reset_mid_frame")
FULL_SCALE_NA = 3
SEED = 1
RESET_TIMEOUT_S = 120
PRINTED = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


# RESULTS OF THE COCOTB RUN

def read_results(path):
    """Pass or fail of every test case in a cocotb results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise BenchError(f"the cocotb run wrote no {path}") from None
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path} has a test case without a name")
        outcome[name] = not any(child.tag in ("failure", "error", "skipped") for child in case)
    return outcome


def read_checks(path):
    """Checks and failed checks of every test, summed over its cases, from the lines that the tests append."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"the cocotb tests wrote no {path}") from None
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    tally = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            test, checks, failures = entry["test"], entry["checks"], entry["failures"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise BenchError(f"{path}, line {number}, is not a check record") from None
        if not isinstance(test, str) or not all(isinstance(value, int) and value >= 0 for value in (checks, failures)):
            raise BenchError(f"{path}, line {number}, holds a bad test name or count")
        if failures > checks:
            raise BenchError(f"{path}, line {number}, has more failures than checks")
        worst = entry.get("worst", 0.0)
        if not isinstance(worst, (int, float)) or not math.isfinite(worst):
            raise BenchError(f"{path}, line {number}, holds a worst input error that is not a number")
        counted = tally.setdefault(test, [0, 0, 0.0])
        counted[0] += checks
        counted[1] += failures
        counted[2] = max(counted[2], float(worst))
    return tally


def count_failures(outcome, tally, tests=TESTS):
    """Failed checks over all tests. A test that failed without a failed check of its own (an
    exception, a time-out) counts once. A test that is missing, or passed without a check, ends the
    bench."""
    missing = [test for test in tests if test not in outcome]
    if missing:
        raise BenchError(f"the cocotb results hold no test {', '.join(missing)}")
    failures = 0
    for test in tests:
        checks, failed, _ = tally.get(test, (0, 0, 0.0))
        if outcome[test] and checks == 0:
            raise BenchError(f"the cocotb test {test} passed without a check")
        if outcome[test] and failed:
            raise BenchError(f"the cocotb test {test} passed with {failed} failed checks")
        failures += failed if failed else (0 if outcome[test] else 1)
    return failures


def read_reset_log(log):
    """unknown_outputs from the reset testbench's log, after at least one check."""
    printed = {}
    for name, value in PRINTED.findall(log):
        if name in printed:
            raise BenchError(f"the reset testbench printed {name} twice")
        printed[name] = int(value)
    for name in ("reset_checks", "unknown_outputs"):
        if name not in printed:
            raise BenchError(f"the reset testbench printed no {name}")
    if printed["reset_checks"] < 1:
        raise BenchError("the reset testbench made no check")
    return printed["unknown_outputs"]


# SIMULATIONS

def icarus_runner():
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed for this Python") from None
    return get_runner("icarus")


def run_cocotb(runner, blocks, folder):
    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.jsonl"
    results = folder / "results.xml"
    checks.unlink(missing_ok=True)
    results.unlink(missing_ok=True)
    (folder / "parameters.json").write_text(json.dumps(blocks, indent=2) + "\n")

    plusargs = [f"+{name}={value:.17g}" for name, value in blocks.items()] + [f"+seed={SEED}"]
    variables = {"DECIMATOR_CHECKS": str(checks), "DECIMATOR_PARAMETERS": str(folder / "parameters.json")}
    try:
        runner.build(sources=SOURCES, hdl_toplevel="decimator_top", build_dir=folder / "build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="decimator_checks", hdl_toplevel="decimator_top", test_dir=folder,
                    build_dir=folder / "build", plusargs=plusargs, extra_env=variables, seed=SEED,
                    results_xml=str(results), log_file=folder / "sim.log")
    except (RuntimeError, SystemExit, ValueError, OSError) as error:
        raise BenchError(f"the cocotb simulation failed ({error}), see {folder}") from None
    tally = read_checks(checks)
    failures = count_failures(read_results(results), tally)
    return failures, max(worst for _, _, worst in tally.values())


def run_sequencer(runner, folder):
    """Failed checks of the sequencer's cocotb tests, run on the digital top."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    checks = folder / "checks.jsonl"
    results = folder / "results.xml"
    checks.unlink(missing_ok=True)
    results.unlink(missing_ok=True)
    try:
        runner.build(sources=LOGIC, hdl_toplevel="frontend_logic", build_dir=folder / "build",
                     timescale=("1ns", "1ps"), build_args=["-g2012"], always=True,
                     log_file=folder / "build.log")
        runner.test(test_module="sequencer_checks", hdl_toplevel="frontend_logic", test_dir=folder,
                    build_dir=folder / "build", extra_env={"SEQUENCER_CHECKS": str(checks)}, seed=SEED,
                    results_xml=str(results), log_file=folder / "sim.log")
    except (RuntimeError, SystemExit, ValueError, OSError) as error:
        raise BenchError(f"the sequencer's cocotb simulation failed ({error}), see {folder}") from None
    return count_failures(read_results(results), read_checks(checks), SEQUENCER_TESTS)


def run_reset(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"
    binary.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, RESET_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed on the reset testbench:\n{done.stderr.strip()}")
    try:
        done = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                              timeout=RESET_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the reset testbench ran longer than {RESET_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "reset.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"vvp failed on the reset testbench:\n{log.strip()}")
    return read_reset_log(log)


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        runner = icarus_runner()

        # BLOCK DECKS
        # The bench has no range parameter, so the block decks get the 3 nA range here.
        ranged = folder / "header_range.spice"
        ranged.write_text(header.read_text() + f".param full_scale_na={FULL_SCALE_NA}\n")
        blocks = parameters.measure_parameters(ranged, netlist, folder / "blocks", FULL_SCALE_NA)
        if not all(math.isfinite(value) for value in blocks.values()):
            raise BenchError("a model parameter is not finite")

        # MODEL AND DECIMATOR, SEQUENCER, THEN RESET OF THE DIGITAL TOP
        failures, worst = run_cocotb(runner, blocks, folder / "cocotb")
        bound = reference.error_bound(blocks)
        sequencer_failures = run_sequencer(icarus_runner(), folder / "sequencer")
        unknown = run_reset(folder / "reset")
    except (BenchError, parameters.ParameterError, OSError) as error:
        print(f"decimator_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"sequencer_failures = {sequencer_failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"worst_input_error_counts = {worst:.1f}")
    print(f"input_error_bound_counts = {bound:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
