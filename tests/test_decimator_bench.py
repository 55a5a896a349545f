import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests" / "decimator"))
sys.path.insert(0, str(ROOT / "tests" / "sequencer"))
import decimator_bench  # noqa: E402
import model  # noqa: E402
import reference  # noqa: E402
import sequencer_reference as sequencer  # noqa: E402

TYPICAL = json.loads((ROOT / "tests" / "cases" / "decimator" / "typical_parameters.json").read_text())
SEQUENCER_CASES = ROOT / "tests" / "cases" / "sequencer"
FULL_SCALE_A = 3e-9
MODULUS = 2 ** 17


def cic_words(bits, decimation):
    """Integrators and combs modulo 2^17, word by word as the RTL computes them."""
    first = second = held = difference = 0
    words = []
    for index, bit in enumerate(bits, 1):
        first = (first + bit) % MODULUS
        second = (second + first) % MODULUS
        if index % decimation == 0:
            frame = (second - held) % MODULUS
            words.append((frame - difference) % MODULUS)
            held, difference = second, frame
    return words


def expected_words(parameters, currents):
    """Triangle sums of the model's density for input currents given at every edge, rising edge first."""
    channel = reference.Channel(parameters)
    vp = [channel.edge(current) for current in currents]
    densities = [channel.density(vp[index], vp[index + 1]) for index in range(1, len(vp) - 1, 2)]
    return reference.frame_sums(densities)


def edge_currents(edges, offset_a=0.0, amplitude_a=0.0, frequency_hz=0.0):
    times = 0.5e-6 * (1 + np.arange(edges))
    return offset_a + amplitude_a * np.sin(2 * math.pi * frequency_hz * times)


# REFERENCE SINC2

def test_all_ones_gives_half_then_full_memory():
    assert reference.sinc2_words([1] * (3 * 256)) == [32896, 65536, 65536]


def test_all_zeros_gives_zero():
    assert reference.sinc2_words([0] * (2 * 256)) == [0, 0]


def test_single_ones_follow_the_triangle():
    assert reference.sinc2_words([1, 0, 0, 0] + [0] * 8, decimation=4) == [4, 0, 0]
    assert reference.sinc2_words([0, 0, 0, 1] + [0] * 8, decimation=4) == [1, 3, 0]
    assert reference.sinc2_words([0, 0, 0, 0, 0, 1, 0, 0] + [0] * 4, decimation=4) == [0, 3, 1]


def test_reference_matches_modular_integrators_and_combs():
    bits = np.random.default_rng(3).integers(0, 2, 40 * 256)
    assert reference.sinc2_words(bits) == cic_words(bits, 256)


def test_an_incomplete_frame_gives_no_word():
    assert reference.sinc2_words([1] * 300) == [32896]


def test_a_value_that_is_not_a_bit_is_refused():
    with pytest.raises(ValueError):
        reference.sinc2_words([0, 1, 2, 0])


# ERROR BOUND AND CHECKER

def test_bound_is_the_sum_of_its_terms():
    terms = reference.error_terms(TYPICAL)
    assert terms["loop"] == 512
    assert all(value > 0 for value in terms.values())
    assert reference.error_bound(TYPICAL) == pytest.approx(sum(terms.values()))


def test_density_at_the_null_is_set_by_the_dac_levels():
    parameters = dict(TYPICAL, vd_low=0.15, vd_high=0.75)
    channel = reference.Channel(parameters)
    assert channel.density(parameters["vp_null"], parameters["vp_null"]) == pytest.approx(0.5)


def test_exact_words_pass_and_a_changed_word_fails():
    bits = np.random.default_rng(5).integers(0, 2, 4 * 256)
    words = reference.sinc2_words(bits)
    assert reference.exact_failures(words, bits) == []
    words[2] += 1
    assert reference.exact_failures(words, bits) == [2]


def test_factor_of_two_is_caught():
    expected = expected_words(TYPICAL, edge_currents(2 * 256 * 6 + 2, offset_a=0.3 * FULL_SCALE_A))
    bound = reference.error_bound(TYPICAL)
    assert reference.input_failures([round(value) for value in expected], expected, bound) == []
    assert reference.input_failures([round(2 * value) for value in expected], expected, bound) == [1, 2, 3, 4, 5]
    assert reference.input_failures([round(value / 2) for value in expected], expected, bound) == [1, 2, 3, 4, 5]


@pytest.mark.parametrize("fraction", [-1.0, -0.3, 0.3, 1.0])
def test_swapped_sign_is_caught(fraction):
    edges = 2 * 256 * 4 + 2
    expected = expected_words(TYPICAL, edge_currents(edges, offset_a=fraction * FULL_SCALE_A))
    swapped = expected_words(TYPICAL, edge_currents(edges, offset_a=-fraction * FULL_SCALE_A))
    failures = reference.input_failures(swapped, expected, reference.error_bound(TYPICAL))
    assert failures == [1, 2, 3]


def test_one_frame_slip_is_caught():
    amplitude = FULL_SCALE_A * 10 ** (-1 / 20)
    expected = expected_words(TYPICAL, edge_currents(2 * 256 * 24 + 2, amplitude_a=amplitude, frequency_hz=200))
    slipped = [expected[0]] + expected[:-1]
    failures = reference.input_failures(slipped, expected, reference.error_bound(TYPICAL))
    assert len(failures) >= 10


def test_model_words_stay_within_the_bound(tmp_path):
    amplitude = FULL_SCALE_A * 10 ** (-1 / 20)
    frames = 12
    record = model.run_model(TYPICAL, tmp_path, falling_edges=frames * 256 + 1, seed=1, sine=(amplitude, 200))

    # The record's bit at falling edge k drives the DAC until edge k + 1, and the rising edge before
    # edge 0 starts the preamp.
    words = reference.sinc2_words(record.bit[:frames * 256])
    expected = expected_words(TYPICAL, edge_currents(2 * frames * 256 + 2, amplitude_a=amplitude, frequency_hz=200))
    assert reference.input_failures(words, expected, reference.error_bound(TYPICAL)) == []


# BENCH RESULTS

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites><testsuite name="all" tests="4">
<testcase name="dc_inputs" classname="decimator_checks"/>
<testcase name="sine" classname="decimator_checks"><failure message="3 failed checks"/></testcase>
<testcase name="all_zeros" classname="decimator_checks"><error message="crash"/></testcase>
<testcase name="all_ones" classname="decimator_checks"/>
</testsuite></testsuites>
"""


def check_lines(*entries):
    return "".join(json.dumps({"test": test, "case": test, "checks": checks, "failures": failures, "worst": 1.0}) + "\n"
                   for test, checks, failures in entries)


def test_failed_checks_and_a_crashed_test_are_counted(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    (tmp_path / "checks.jsonl").write_text(check_lines(("dc_inputs", 10, 0), ("sine", 10, 3), ("all_ones", 5, 0)))
    outcome = decimator_bench.read_results(tmp_path / "results.xml")
    assert outcome == {"dc_inputs": True, "sine": False, "all_zeros": False, "all_ones": True}
    assert decimator_bench.count_failures(outcome, decimator_bench.read_checks(tmp_path / "checks.jsonl")) == 4


def test_a_missing_results_file_fails(tmp_path):
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_results(tmp_path / "results.xml")
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_checks(tmp_path / "checks.jsonl")


def test_a_garbled_results_file_fails(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS[:120])
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_results(tmp_path / "results.xml")
    (tmp_path / "checks.jsonl").write_text(check_lines(("sine", 10, 0)) + "sine 10 0\n")
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_checks(tmp_path / "checks.jsonl")
    (tmp_path / "checks.jsonl").write_text(check_lines(("sine", 10, 11)))
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_checks(tmp_path / "checks.jsonl")


def test_a_missing_test_fails():
    outcome = {"dc_inputs": True, "sine": True, "all_zeros": True}
    tally = {name: [4, 0, 0.0] for name in outcome}
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.count_failures(outcome, tally)


def test_a_test_that_passed_without_checks_fails():
    outcome = dict.fromkeys(decimator_bench.TESTS, True)
    tally = {name: [4, 0, 0.0] for name in decimator_bench.TESTS if name != "sine"}
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.count_failures(outcome, tally)


def test_reset_log_is_read():
    assert decimator_bench.read_reset_log("reset_checks = 605\nunknown_outputs = 18\n") == 18
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_reset_log("reset_checks = 605\n")
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_reset_log("reset_checks = 0\nunknown_outputs = 0\n")
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_reset_log("reset_checks = 605\nunknown_outputs = x\n")


# SEQUENCER RESULTS

def test_sequencer_failed_checks_and_a_crashed_test_are_counted():
    outcome = decimator_bench.read_results(SEQUENCER_CASES / "results.xml")
    tally = decimator_bench.read_checks(SEQUENCER_CASES / "checks.jsonl")
    assert decimator_bench.count_failures(outcome, tally, decimator_bench.SEQUENCER_TESTS) == 4


def test_sequencer_results_without_its_tests_fail(tmp_path):
    (tmp_path / "results.xml").write_text(RESULTS)
    outcome = decimator_bench.read_results(tmp_path / "results.xml")
    tally = decimator_bench.read_checks(SEQUENCER_CASES / "checks.jsonl")
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.count_failures(outcome, tally, decimator_bench.SEQUENCER_TESTS)


def test_garbled_sequencer_results_fail(tmp_path):
    text = (SEQUENCER_CASES / "results.xml").read_text()
    (tmp_path / "results.xml").write_text(text[:len(text) // 2])
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_results(tmp_path / "results.xml")
    lines = (SEQUENCER_CASES / "checks.jsonl").read_text().splitlines()
    (tmp_path / "checks.jsonl").write_text("\n".join(lines[:2] + [lines[2].replace('"failures": 0', '"failed": 0')]))
    with pytest.raises(decimator_bench.BenchError):
        decimator_bench.read_checks(tmp_path / "checks.jsonl")


# SEQUENCER REFERENCE

def az_high(edges):
    return [(1, 1, index == 0) for index in range(edges)]


def test_reference_runs_the_frame_from_az():
    phases = sequencer.expected_phases(az_high(140))
    assert sequencer.runs(phases) == [["-", 2], ["Z", 31], ["-", 1], ["N", 31], ["-", 1],
                                      ["Z", 31], ["-", 1], ["N", 31], ["-", 1], ["Z", 10]]


def test_reference_stops_with_az_and_with_reset():
    edges = az_high(40) + [(0, 1, False)] * 10 + [(1, 1, False)] * 40
    phases = sequencer.expected_phases(edges)
    assert phases[41] == (0, 1) and phases[42] == (0, 0)
    assert sequencer.runs(phases[42:]) == [["-", 10], ["Z", 31], ["-", 1], ["N", 6]]

    edges = az_high(40) + [(1, 1, True)] + [(1, 1, False)] * 40
    phases = sequencer.expected_phases(edges)
    assert phases[39] == (0, 1) and phases[40] == (0, 0)
    assert sequencer.runs(phases[40:]) == [["-", 2], ["Z", 31], ["-", 1], ["N", 7]]

    edges = az_high(10) + [(1, 0, True)] * 3 + [(1, 1, False)] * 10
    assert sequencer.runs(sequencer.expected_phases(edges)) == [["-", 2], ["Z", 8], ["-", 5], ["Z", 8]]


def test_an_ideal_record_keeps_the_frame_rules():
    phases = sequencer.expected_phases(az_high(300) + [(0, 1, False)] * 20 + [(1, 1, False)] * 100)
    assert sequencer.frame_faults(phases) == []


def mangled(runs):
    return [{"-": (0, 0), "Z": (1, 0), "N": (0, 1), "ZN": (1, 1)}[state] for state, length in runs for _ in range(length)]


@pytest.mark.parametrize("runs", [
    [["-", 5], ["Z", 32], ["-", 1], ["N", 31], ["-", 1], ["Z", 4]],
    [["-", 5], ["Z", 31], ["-", 1], ["N", 30], ["-", 1], ["Z", 4]],
    [["-", 5], ["Z", 62], ["-", 1], ["N", 62], ["-", 1], ["Z", 4]],
    [["-", 5], ["N", 31], ["-", 1], ["Z", 31], ["-", 1], ["N", 4]],
    [["-", 5], ["Z", 31], ["N", 31], ["-", 1], ["Z", 4]],
    [["-", 5], ["Z", 31], ["-", 2], ["N", 31], ["-", 1], ["Z", 4]],
    [["-", 5], ["Z", 31], ["-", 1], ["Z", 31], ["-", 1], ["N", 4]],
    [["-", 5], ["Z", 30], ["ZN", 1], ["N", 30], ["-", 1], ["Z", 4]],
])
def test_a_broken_frame_is_caught(runs):
    assert sequencer.frame_faults(mangled(runs)) != []


def test_an_unknown_phase_is_caught():
    phases = sequencer.expected_phases(az_high(100))
    phases[50] = (None, 0)
    assert sequencer.frame_faults(phases) != []


def test_changes_off_the_falling_edges_are_caught():
    falling = {1000, 2000, 3000}
    assert sequencer.stray_changes([(1000, "phase_z", "1"), (3000, "phase_z", "0")], falling) == []
    assert len(sequencer.stray_changes([(1500, "phase_z", "1"), (3000, "phase_n", "1")], falling)) == 1
    assert len(sequencer.stray_changes([(2000, "phase_n", "1"), (2000, "phase_n", "0")], falling)) == 1
    assert sequencer.stray_changes([(120, "phase_n", "0")], falling, resets={120}) == []
    assert len(sequencer.stray_changes([(120, "phase_n", "1")], falling, resets={120})) == 1
