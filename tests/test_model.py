import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion  # noqa: E402
import model  # noqa: E402

TYPICAL = {
    "z_ohm": 96e6,
    "vp_rest": 0.525,
    "vp_low": 0.1,
    "vp_high": 1.08,
    "pole_hz": 2000.0,
    "noise_a_rthz": 0.0,
    "rin_cint_s": 6.8e-6,
    "rdac_cint_s": 4e-6,
    "vp_null": 0.525,
    "integrator_gain": 1e4,
    "vi_low": 0.05,
    "vi_high": 1.1,
    "comparator_offset_v": 0.0,
    "vd_low": 0.15,
    "vd_high": 0.75,
}
FULL_SCALE_A = 3e-9


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


def balance(parameters, vp):
    """Ones density at which the DAC current cancels the input current into the integrator."""
    swing = parameters["vd_high"] - parameters["vd_low"]
    middle = (parameters["vd_high"] + parameters["vd_low"]) / 2
    return (0.5 - parameters["rdac_cint_s"] / parameters["rin_cint_s"] * (vp - parameters["vp_null"]) / swing
            - (middle - conversion.VCM) / swing)


# TRANSFER

def test_rest_level_at_zero_input(workdir):
    # The model must add no input offset of its own.
    density, ones, record = model.model_density(TYPICAL, workdir, input_a=0.0, seed=1)
    assert np.allclose(record.vp, TYPICAL["vp_rest"], rtol=0, atol=1e-12)
    assert density == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("input_a", [0.5 * FULL_SCALE_A, -0.5 * FULL_SCALE_A])
def test_dc_density_matches_balance(workdir, input_a):
    density, ones, record = model.model_density(TYPICAL, workdir, input_a=input_a, seed=1)
    vp = TYPICAL["vp_rest"] - TYPICAL["z_ohm"] * input_a
    assert np.allclose(record.vp, vp, rtol=0, atol=1e-9)
    assert density == pytest.approx(balance(TYPICAL, vp), abs=0.003)


def test_positive_current_gives_more_ones(workdir):
    densities = [model.model_density(TYPICAL, workdir, input_a=share * FULL_SCALE_A, seed=1)[0]
                 for share in (-0.3, 0.0, 0.3)]
    assert densities[0] < densities[1] < densities[2]


def test_first_period_follows_the_difference_equation(workdir):
    record = model.run_model(TYPICAL, workdir, falling_edges=4, seed=1)
    period = conversion.period()
    slope = (conversion.VCM - TYPICAL["vd_low"]) / TYPICAL["rdac_cint_s"]
    edges = conversion.FIRST_RISING_S + period * (np.arange(4) + 0.5)
    assert np.allclose(record.time, edges, rtol=0, atol=1e-12)
    assert record.vi[0] == pytest.approx(conversion.VCM + period * slope, rel=1e-4)
    assert record.bit[0] == 1
    time, vi, vp, bit = record
    assert record["vi"] is vi and record[3] is bit


def test_preamp_pole(workdir):
    # A sine at the pole frequency comes out 3 dB down, once the start-up transient has died away.
    amplitude, frequency = 0.5 * FULL_SCALE_A, TYPICAL["pole_hz"]
    record = model.run_model(TYPICAL, workdir, falling_edges=3000, seed=1, sine=(amplitude, frequency))
    late = record.time > 1e-3
    phase = 2 * np.pi * frequency * record.time[late]
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(phase.size)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, record.vp[late], rcond=None)
    assert np.hypot(sine, cosine) == pytest.approx(TYPICAL["z_ohm"] * amplitude / np.sqrt(2), rel=0.01)
    assert offset == pytest.approx(TYPICAL["vp_rest"], abs=1e-3)


@pytest.mark.parametrize("share, limit", [(3.0, "vp_low"), (-3.0, "vp_high")])
def test_vp_clips_at_limits(workdir, share, limit):
    record = model.run_model(TYPICAL, workdir, falling_edges=20, seed=1, input_a=share * FULL_SCALE_A)
    assert np.all(record.vp == TYPICAL[limit])


# NOISE

def test_seed_repeats_and_differs(workdir):
    noisy = dict(TYPICAL, noise_a_rthz=1e-12)
    first = model.run_model(noisy, workdir, falling_edges=300, seed=7)
    again = model.run_model(noisy, workdir, falling_edges=300, seed=7)
    other = model.run_model(noisy, workdir, falling_edges=300, seed=8)
    quiet = model.run_model(TYPICAL, workdir, falling_edges=300, seed=7)
    assert np.array_equal(first.bit, again.bit) and np.array_equal(first.vp, again.vp)
    assert not np.array_equal(first.bit, other.bit)
    assert not np.array_equal(first.vp, quiet.vp)


# FAILURES

def test_missing_parameter_fails(workdir):
    parameters = dict(TYPICAL)
    del parameters["pole_hz"]
    with pytest.raises(model.ModelError, match="pole_hz"):
        model.run_model(parameters, workdir, falling_edges=10, seed=1)


def test_testbench_refuses_a_missing_plusarg(workdir, monkeypatch):
    monkeypatch.setattr(model, "PARAMETERS", tuple(name for name in model.PARAMETERS if name != "vi_high"))
    parameters = {name: value for name, value in TYPICAL.items() if name != "vi_high"}
    with pytest.raises(model.ModelError, match="vi_high"):
        model.run_model(parameters, workdir, falling_edges=10, seed=1)


def test_broken_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "SOURCES", [tmp_path / "missing.sv", *model.SOURCES[1:]])
    with pytest.raises(model.ModelError, match="iverilog"):
        model.run_model(TYPICAL, tmp_path / "build", falling_edges=10, seed=1)


@pytest.mark.parametrize("text", [
    "",
    "time vi vp\n1e-6 0.45 0.525\n2e-6 0.45 0.525\n",
    "time vi vp bit\n1e-6 0.45 0.525 1\n",
    "time vi vp bit\n1e-6 0.45 0.525 1\n2e-6 0.45 oops 0\n",
    "time vi vp bit\n1e-6 0.45 0.525 1\n2e-6 nan 0.525 0\n",
    "time vi vp bit\n1e-6 0.45 0.525 1\n2e-6 0.45 0.525\n",
    "time vi vp bit\n1e-6 0.45 0.525 1\n2e-6 0.45 0.525 2\n",
])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_record(path, 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "record.txt", 2)


# AUTO-ZERO REST LEVEL

def test_az_rest_level_puts_mid_scale_at_the_measured_offset(workdir):
    offset = 40e-12
    rest = model.az_rest_level(TYPICAL, offset)
    assert rest == pytest.approx(TYPICAL["vp_null"] + TYPICAL["z_ohm"] * offset, rel=1e-12)
    density, _, record = model.model_density(TYPICAL, workdir, input_a=offset, seed=1, vp_rest_az=rest)
    assert np.allclose(record.vp, TYPICAL["vp_null"], rtol=0, atol=1e-9)
    assert density == pytest.approx(balance(TYPICAL, TYPICAL["vp_null"]), abs=0.003)


def test_az_rest_level_moves_the_density_the_right_way(workdir):
    # A positive offset lifts the rest level, which gives fewer ones at zero input than with az = 0.
    plain = model.model_density(TYPICAL, workdir, input_a=0.0, seed=1)[0]
    lifted = model.az_rest_level(TYPICAL, 300e-12)
    assert lifted > TYPICAL["vp_rest"]
    density = model.model_density(TYPICAL, workdir, input_a=0.0, seed=1, vp_rest_az=lifted)[0]
    assert density < plain - 0.01
