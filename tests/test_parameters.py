import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion  # noqa: E402
import parameters  # noqa: E402

HEADER = """* typical full_scale_na=3 input_fs=0.5
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1 method=gear maxord=1 reltol=1e-4 trtol=1
.temp 27
.param vdd=1.2
.param full_scale_na=3
"""
NETLIST = """* cells
.subckt preamp vdd vss vbp iin sense range vcm vp
.ends preamp
"""
CHANNEL = """.include bias.spice
.include preamp.spice

.subckt channel vdd vss iin range clk rst_n vcm vdac_lo vdac_hi dout
xbias vdd vss vbp bias
.ends channel
"""


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


# DECK ASSEMBLY

def test_assembly_order_and_dropped_includes():
    deck = "Bench title\n.include ../circuits/preamp.spice\n.include ../circuits/bias.spice\nvsupply vdd 0 {vdd}\n.end\n"
    lines = parameters.assemble(deck, HEADER, NETLIST, CHANNEL, "/kit").splitlines()
    assert lines[0] == "Bench title"
    assert lines[1] == "* typical full_scale_na=3 input_fs=0.5"
    assert lines.index(".param full_scale_na=3") < lines.index(".subckt preamp vdd vss vbp iin sense range vcm vp")
    assert lines.index(".ends preamp") < lines.index("vsupply vdd 0 {vdd}")
    assert not any(line.startswith(".include") for line in lines)
    assert ".subckt channel" not in "\n".join(lines)
    assert lines[-1] == ".end"


def test_assembly_carries_the_conversion_constants():
    text = parameters.assemble("Title\n.end\n", HEADER, NETLIST, CHANNEL, "/kit")
    line = next(line for line in text.splitlines() if "vcm_level" in line)
    assert f"vcm_level={conversion.VCM!r}" in line
    assert f"clock_period={conversion.period()!r}" in line
    assert f"first_rising={conversion.FIRST_RISING_S!r}" in line


def test_assembly_adds_channel_and_standard_cells_when_included():
    deck = ("Title\n.include ../circuits/channel.spice\n"
            ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\nxdut a b channel\n.end\n")
    lines = parameters.assemble(deck, HEADER, NETLIST, CHANNEL, "/kit").splitlines()
    stdcells = ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    assert [line for line in lines if line.startswith(".include")] == [stdcells]
    assert lines.index(".ends preamp") < lines.index(".subckt channel vdd vss iin range clk rst_n vcm vdac_lo vdac_hi dout")
    assert lines.index(".ends channel") < lines.index(stdcells) < lines.index("xdut a b channel")


def test_assembly_keeps_other_includes():
    deck = "Title\n.include ../circuits/dac.spice\n.include /kit/models/extra.lib\n.end\n"
    lines = parameters.assemble(deck, HEADER, NETLIST, CHANNEL, "/kit").splitlines()
    assert [line for line in lines if line.startswith(".include")] == [".include /kit/models/extra.lib"]


@pytest.mark.parametrize("deck", ["", "\n.end\n", ".include ../circuits/preamp.spice\n.end\n"])
def test_deck_without_title_fails(deck):
    with pytest.raises(parameters.ParameterError):
        parameters.assemble(deck, HEADER, NETLIST, CHANNEL, "/kit")


@pytest.mark.parametrize("name", list(parameters.DECKS))
def test_model_decks_assemble(name):
    deck = (parameters.BENCHES / name).read_text()
    lines = parameters.assemble(deck, HEADER, NETLIST, CHANNEL, "/kit").splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert not any("circuits/" in line for line in lines)
    assert not any(".option klu" in line.lower() for line in lines)


def test_header_parameter():
    assert parameters.header_parameter(HEADER, "vdd") == 1.2
    assert parameters.header_parameter(HEADER, "full_scale_na") == 3
    with pytest.raises(parameters.ParameterError):
        parameters.header_parameter(HEADER, "input_fs")


def test_spiceinit_loads_the_kit_models():
    lines = parameters.spiceinit("/kit").splitlines()
    assert "set num_threads=1" in lines
    assert "osdi /kit/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" in lines
    assert len([line for line in lines if line.startswith("osdi ")]) == 4


# PRINTED VALUES AND LOGS

LOG = """Circuit: integrator time constants

No. of Data Rows : 1
vd_low_v = 1.500565e-01
vd_high_v = 7.498688e-01
coarse_null         =  5.240111e-01
Note: Simulation executed from .control section
"""


def test_printed_values_known_answer():
    values = parameters.printed_values("deck", LOG, ["vd_low_v", "vd_high_v", "coarse_null"])
    assert values == {"vd_low_v": 0.1500565, "vd_high_v": 0.7498688, "coarse_null": 0.5240111}


@pytest.mark.parametrize("log", [
    LOG.replace("vd_high_v = 7.498688e-01\n", ""),
    LOG.replace("7.498688e-01", "nan"),
    LOG.replace("7.498688e-01", "7.49x"),
    "",
])
def test_missing_or_garbled_value_fails(log):
    with pytest.raises(parameters.ParameterError):
        parameters.printed_values("deck", log, ["vd_low_v", "vd_high_v"])


def test_clean_log_passes():
    notes = ("error_pct           =  -3.88603e+00\n"
             "Warning: singular matrix:  check node xpreamp.xamplifier_miller\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    parameters.check_log("deck", 0, LOG + notes)


@pytest.mark.parametrize("line", [
    "Error: measure  y  when(WHEN) : out of interval",
    " meas dc coarse_null when v(vi)=v(vcm) cross=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1e-19: trouble with node xretime.net4",
    "Warning from checkvalid: vector rin_cint is not available or has zero length.",
    "run simulation(s) aborted",
    "Warning: source stepping failed",
    "doAnalyses: DC:  Timestep too small;  v1 = 0: cause unrecorded.",
    "dc simulation(s) aborted",
])
def test_failure_lines_fail(line):
    with pytest.raises(parameters.ParameterError):
        parameters.check_log("deck", 0, LOG + line + "\n")


def test_gmin_stepping_that_source_stepping_completes_passes():
    log = LOG + "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    parameters.check_log("deck", 0, log)


def test_nonzero_exit_fails():
    with pytest.raises(parameters.ParameterError):
        parameters.check_log("deck", 1, LOG)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text("v-sweep v(vp)\n0 1\n1 x\n")
    with pytest.raises(parameters.ParameterError):
        parameters.columns(path, ["v-sweep", "v(vp)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "data.dat"
    write(path, ["v-sweep", "v(vp)"], [[0, 1], [1, 2]])
    with pytest.raises(parameters.ParameterError):
        parameters.columns(path, ["v-sweep", "v(vi)"])


# PREAMP

def preamp_sweep(full_scale=3e-9, z=96e6, rest=0.525, low=0.016, high=1.188):
    current = np.linspace(-4 * full_scale, 4 * full_scale, 161)
    return current, np.clip(rest - z * current, low, high)


def test_preamp_transfer_known_answer():
    current, vp = preamp_sweep()
    result = parameters.preamp_transfer(current, vp, 3e-9)
    assert result["z_ohm"] == pytest.approx(96e6, rel=1e-9)
    assert result["vp_rest"] == pytest.approx(0.525, abs=1e-12)
    assert (result["vp_low"], result["vp_high"]) == (0.016, 1.188)


def test_preamp_transfer_reads_between_points():
    current = np.linspace(-120e-9, 120e-9, 57)  # no point at +/-0.5 of full scale
    vp = np.clip(0.525 - 9.6e6 * current, 0.016, 1.188)
    assert parameters.preamp_transfer(current, vp, 30e-9)["z_ohm"] == pytest.approx(9.6e6, rel=1e-9)


def test_preamp_sweep_short_of_four_full_scales_fails():
    current, vp = preamp_sweep()
    with pytest.raises(parameters.ParameterError):
        parameters.preamp_transfer(current[10:-10], vp[10:-10], 3e-9)


def test_preamp_sweep_out_of_order_fails():
    current, vp = preamp_sweep()
    with pytest.raises(parameters.ParameterError):
        parameters.preamp_transfer(current[::-1], vp[::-1], 3e-9)


def first_order(frequency, corner, gain=96e6):
    return gain / np.abs(1 + 1j * frequency / corner)


def test_corner_frequency_known_answer():
    frequency = np.logspace(0, 6, 241)
    assert parameters.corner_frequency(frequency, first_order(frequency, 2065.0)) == pytest.approx(2065.0, rel=2e-3)


def test_corner_frequency_is_not_the_half_power_of_magnitude():
    frequency = np.logspace(0, 6, 241)
    magnitude = first_order(frequency, 1000.0)
    assert parameters.corner_frequency(frequency, magnitude) == pytest.approx(1000.0, rel=2e-3)
    assert parameters.corner_frequency(frequency, magnitude ** 2) == pytest.approx(1000.0 * math.sqrt(math.sqrt(2) - 1), rel=2e-3)


@pytest.mark.parametrize("magnitude", [np.full(5, 1e8), np.array([1e8, 1e8, 0, 1, 1])])
def test_corner_frequency_without_a_corner_fails(magnitude):
    with pytest.raises(parameters.ParameterError):
        parameters.corner_frequency(np.logspace(0, 4, 5), magnitude)


def test_white_density_known_answer():
    assert parameters.white_density(7.2e-14 * math.sqrt(990), 990) == pytest.approx(7.2e-14, rel=1e-12, abs=0)
    with pytest.raises(parameters.ParameterError):
        parameters.white_density(0.0, 990)


# INTEGRATOR

def integrator_sweep(null=0.52431, gain=370.0, vcm=0.44996, step=10e-6):
    vp = 0.52 + step * np.arange(1001)
    return vp, np.clip(vcm - gain * (vp - null), 0.003, 1.2), np.full_like(vp, vcm)


def test_null_crossing_known_answer():
    vp, vi, vcm = integrator_sweep()
    null, gain = parameters.null_crossing(vp, vi, vcm)
    assert null == pytest.approx(0.52431, abs=1e-9)
    assert gain == pytest.approx(370.0, rel=1e-6)


def test_null_crossing_of_a_rising_integrator():
    vp, vi, vcm = integrator_sweep()
    null, gain = parameters.null_crossing(vp, 2 * vcm - vi, vcm)
    assert null == pytest.approx(0.52431, abs=1e-9)
    assert gain == pytest.approx(370.0, rel=1e-6)


def test_null_crossing_reads_against_the_vcm_column():
    vp, vi, vcm = integrator_sweep(null=0.5243)
    null, _ = parameters.null_crossing(vp, vi + 0.037, vcm + 0.037)
    assert null == pytest.approx(0.5243, abs=1e-9)
    shifted, _ = parameters.null_crossing(vp, vi, vcm + 0.037)
    assert shifted == pytest.approx(0.5243 - 0.037 / 370, abs=1e-9)


def test_null_crossing_gain_is_the_slope_at_the_null():
    vp, _, vcm = integrator_sweep()
    vi = np.clip(vcm - 370 * (vp - 0.52431) - 2e4 * (vp - 0.52431) ** 2, 0.003, 1.2)
    assert parameters.null_crossing(vp, vi, vcm)[1] == pytest.approx(370.0, rel=0.01)


@pytest.mark.parametrize("case", ["none", "twice", "step"])
def test_null_crossing_fails(case):
    vp, vi, vcm = integrator_sweep()
    if case == "none":
        vi = vi + 1.0
    elif case == "twice":
        vi = np.where(vp > 0.527, vcm + 0.1, vi)
    else:
        vi = np.where(vp > 0.52431, 0.003, 1.2)
    with pytest.raises(parameters.ParameterError):
        parameters.null_crossing(vp, vi, vcm)


def test_output_limits():
    assert parameters.output_limits([0.5, 0.003, 1.1999, 0.7]) == (0.003, 1.1999)


# COMPARATOR

def comparator_record(threshold, first=-1.5e-3, last=1.5e-3, periods=30, vdd=1.2, vcm=0.45):
    """Decision of an ideal comparator on a ramp of vi, taken at each rising edge and held."""
    period, start = conversion.period(), conversion.FIRST_RISING_S
    time = np.linspace(0, start + (periods + 0.5) * period, 20 * (periods + 1) + 1)
    vi = vcm + np.interp(time, [start, start + periods * period], [first, last])
    decision = np.zeros_like(time)
    for edge in start + period * np.arange(periods + 1):
        level = np.interp(edge, time, vi) - vcm > threshold
        decision[time > edge + 0.05 * period] = vdd * level
    return time, vi, np.full_like(time, vcm), decision, np.full_like(time, vdd)


def test_comparator_threshold_known_answer():
    time, vi, vcm, decision, supply = comparator_record(-0.27e-3)
    assert parameters.comparator_threshold(time, vi, vcm, decision, supply) == pytest.approx(-0.2e-3, abs=1e-9)


def test_comparator_threshold_above_vcm():
    time, vi, vcm, decision, supply = comparator_record(0.43e-3)
    assert parameters.comparator_threshold(time, vi, vcm, decision, supply) == pytest.approx(0.5e-3, abs=1e-9)


@pytest.mark.parametrize("threshold", [-2e-3, 2e-3])
def test_comparator_threshold_off_the_ramp_fails(threshold):
    with pytest.raises(parameters.ParameterError):
        parameters.comparator_threshold(*comparator_record(threshold))


# WHOLE MEASUREMENT WITH A STAND-IN FOR NGSPICE

def fake_outputs(name, workdir, drop):
    def put(file, names, columns):
        if file not in drop:
            write(workdir / file, names, np.column_stack(columns))

    if name == "model_preamp.sp":
        printed = {"noise_total_a": 2.27e-12, "noise_band_hz": 990.0}
        put("model_preamp_dc.dat", ["i-sweep", "v(vp)"], preamp_sweep())
        frequency = np.logspace(0, 6, 241)
        put("model_preamp_ac.dat", ["frequency", "transimpedance"], [frequency, first_order(frequency, 2065.0)])
    elif name == "model_integrator.sp":
        printed = {"vd_low_v": 0.15, "vd_high_v": 0.75, "rin_cint": 6.8e-6, "rdac_cint": 4e-6}
        vp, vi, vcm = integrator_sweep()
        for file in ("model_integrator_wide.dat", "model_integrator_fine.dat"):
            put(file, ["v-sweep", "v(vp)", "v(vi)", "v(vcm)"], [vp, vp, vi, vcm])
    else:
        printed = {}
        time, vi, vcm, decision, supply = comparator_record(-0.27e-3)
        put("model_comparator.dat", ["time", "v(vdd)", "v(vi)", "v(inn)", "v(decision)"], [time, supply, vi, vcm, decision])
    return "\n".join(f"{key} = {value:e}" for key, value in printed.items() if key not in drop) + "\n"


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    return header, netlist, tmp_path / "run"


def stand_in(monkeypatch, drop=(), status=0):
    def run(command, cwd, **_):
        assert command[:2] == ["ngspice", "-b"]
        stdout = fake_outputs(command[2], Path(cwd), drop)
        return subprocess.CompletedProcess(command, status, stdout, "")
    monkeypatch.setattr(parameters.subprocess, "run", run)


def test_measure_parameters_known_answer(corner, monkeypatch):
    stand_in(monkeypatch)
    result = parameters.measure_parameters(*corner, 3)
    assert list(result) == list(parameters.NAMES)
    assert result["z_ohm"] == pytest.approx(96e6)
    assert result["vp_rest"] == pytest.approx(0.525)
    assert result["pole_hz"] == pytest.approx(2065.0, rel=2e-3)
    assert result["noise_a_rthz"] == pytest.approx(2.27e-12 / math.sqrt(990), rel=1e-6, abs=0)
    assert result["rdac_cint_s"] == 4e-6 and result["rin_cint_s"] == 6.8e-6
    assert result["vp_null"] == pytest.approx(0.52431)
    assert result["integrator_gain"] == pytest.approx(370.0)
    assert (result["vi_low"], result["vi_high"]) == (0.003, 1.2)
    assert result["comparator_offset_v"] == pytest.approx(-0.2e-3)
    assert (result["vd_low"], result["vd_high"]) == (0.15, 0.75)
    spiceinit = (corner[2] / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit


@pytest.mark.parametrize("drop", ["rdac_cint", "noise_band_hz", "model_preamp_ac.dat", "model_comparator.dat"])
def test_measure_parameters_with_an_output_missing_fails(corner, monkeypatch, drop):
    stand_in(monkeypatch, drop=(drop,))
    with pytest.raises(parameters.ParameterError):
        parameters.measure_parameters(*corner, 3)


def test_stale_output_of_an_earlier_run_is_not_read(corner, monkeypatch):
    stand_in(monkeypatch)
    parameters.measure_parameters(*corner, 3)
    stand_in(monkeypatch, drop=("model_integrator_fine.dat",))
    with pytest.raises(parameters.ParameterError):
        parameters.measure_parameters(*corner, 3)


def test_nonzero_exit_of_a_run_fails(corner, monkeypatch):
    stand_in(monkeypatch, status=1)
    with pytest.raises(parameters.ParameterError):
        parameters.measure_parameters(*corner, 3)


def test_range_other_than_the_header_fails(corner, monkeypatch):
    stand_in(monkeypatch)
    with pytest.raises(parameters.ParameterError):
        parameters.measure_parameters(*corner, 30)
