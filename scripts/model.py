#!/usr/bin/env python3

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

import conversion

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "modulator.sv", ROOT / "model" / "modulator_tb.sv"]
BINARY = "modulator.vvp"
RECORD = "record.txt"
COLUMNS = ["time", "vi", "vp", "bit"]
TIMEOUT_S = 600

PARAMETERS = (
    "z_ohm", "vp_rest", "vp_low", "vp_high", "pole_hz", "noise_a_rthz",
    "rin_cint_s", "rdac_cint_s", "vp_null", "integrator_gain", "vi_low", "vi_high",
    "comparator_offset_v", "vd_low", "vd_high",
)


class ModelError(Exception):
    pass


class Record(NamedTuple):
    time: np.ndarray
    vi: np.ndarray
    vp: np.ndarray
    bit: np.ndarray

    # Columns can also be taken by name, as from a dict.
    def __getitem__(self, key):
        return getattr(self, key) if isinstance(key, str) else tuple.__getitem__(self, key)


# PARAMETERS

def checked(parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    values = {}
    for name in PARAMETERS:
        try:
            values[name] = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"model parameter {name} is not a number: {parameters[name]!r}") from None
        if not math.isfinite(values[name]):
            raise ModelError(f"model parameter {name} is not finite")
    return values


def plusargs(values):
    return [f"+{name}={value:.17g}" for name, value in values.items()]


# COMPILE AND RUN

def compile_model(workdir):
    """Compiles the model and its testbench into workdir, unless the binary there is newer than every source."""
    workdir = Path(workdir)
    binary = workdir / BINARY
    sources = [Path(source) for source in SOURCES]
    if binary.exists():
        built = binary.stat().st_mtime
        if all(source.exists() and source.stat().st_mtime < built for source in sources):
            return binary
    workdir.mkdir(parents=True, exist_ok=True)
    binary.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        binary.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{done.stderr.strip()}")
    return binary


def az_rest_level(parameters, offset_az_a):
    """Rest level of vp with az = 1, from the input offset that the offset_az bench measures at the
    model's corner: the input current at which vp sits at vp_null."""
    values = checked(parameters)
    return values["vp_null"] + values["z_ohm"] * float(offset_az_a)


def run_model(parameters, workdir, *, falling_edges, seed, input_a=0.0, sine=None, vp_rest_az=None):
    """Runs the model for falling_edges clock periods on input_a plus an optional sine (amplitude in A,
    frequency in Hz) and returns its record. With vp_rest_az given the model runs with az = 1 on that
    rest level. Runs that may overlap must use their own workdir, because the record file there is
    rewritten by every run."""
    values = checked(parameters)
    falling_edges = int(falling_edges)
    if falling_edges < 1:
        raise ModelError("the run needs at least one falling edge")
    amplitude, frequency = sine if sine is not None else (0.0, 0.0)
    # With az = 0 the model never reads vp_rest_az.
    az = {"az": 0 if vp_rest_az is None else 1,
          "vp_rest_az": values["vp_rest"] if vp_rest_az is None else float(vp_rest_az)}
    stimulus = {"vcm": conversion.VCM, "clock_hz": conversion.CLOCK_HZ,
                "first_rising_s": conversion.FIRST_RISING_S, "input_a": float(input_a),
                "sine_a": float(amplitude), "sine_hz": float(frequency)}
    binary = compile_model(workdir)
    record = Path(workdir) / RECORD
    record.unlink(missing_ok=True)
    command = ["vvp", "-n", str(binary), *plusargs(values), *plusargs(stimulus), f"+az={az['az']}",
               f"+vp_rest_az={az['vp_rest_az']:.17g}",
               f"+seed={int(seed)}", f"+falling_edges={falling_edges}", f"+record={record}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ModelError(f"vvp ran longer than {TIMEOUT_S} s") from None
    if done.returncode != 0:
        raise ModelError(f"vvp failed:\n{(done.stdout + done.stderr).strip()}")
    return read_record(record, falling_edges)


def read_record(path, falling_edges):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read the model record {path}: {error.strerror}") from None
    if not lines or lines[0].split() != COLUMNS:
        raise ModelError(f"{path} does not begin with the header '{' '.join(COLUMNS)}'")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != falling_edges:
        raise ModelError(f"{path} holds {len(rows)} rows, and the run asked for {falling_edges}")
    if any(len(row) != len(COLUMNS) for row in rows):
        raise ModelError(f"{path} has a row of another length than its header")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ModelError(f"{path} has a row that is not all numbers") from None
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    if not np.all(np.isin(table[:, 3], (0.0, 1.0))):
        raise ModelError(f"{path} holds a bit that is neither 0 nor 1")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path} has edge times that do not increase")
    return Record(table[:, 0], table[:, 1], table[:, 2], table[:, 3].astype(int))


# DENSITY

def model_density(parameters, workdir, *, input_a, seed, vp_rest_az=None):
    """Corrected ones density over the counted window at a DC input, the raw ones in it and the record."""
    values = checked(parameters)
    record = run_model(values, workdir, falling_edges=conversion.WINDOW_START + conversion.CYCLES + 1,
                       seed=seed, input_a=input_a, vp_rest_az=vp_rest_az)

    # The testbench stops at the rising edge after the last recorded falling edge.
    try:
        first, last = conversion.window(record.time, record.time[-1] + conversion.period() / 2)
        step = conversion.period() * (values["vd_high"] - values["vd_low"]) / values["rdac_cint_s"]
        count = conversion.corrected_count(record.bit[first:last], record.vi[first], record.vi[last], step)
    except conversion.WindowError as error:
        raise ModelError(str(error)) from None
    return count / conversion.CYCLES, int(np.count_nonzero(record.bit[first:last])), record


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description="Runs the modulator model at one DC input.")
    parser.add_argument("--parameters", required=True, help="JSON file of the model parameters, SI units")
    parser.add_argument("--input-a", type=float, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--offset-az-a", type=float, help="input offset with az = 1 at this corner; runs the model with az = 1")
    arguments = parser.parse_args()

    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
        rest = None if arguments.offset_az_a is None else az_rest_level(parameters, arguments.offset_az_a)
        density, ones, record = model_density(parameters, arguments.workdir, input_a=arguments.input_a,
                                              seed=arguments.seed, vp_rest_az=rest)
    except (OSError, json.JSONDecodeError, ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    print(f"density = {density:.6f}")
    print(f"ones = {ones}")
    print(f"vp_mean = {np.mean(record.vp[conversion.WINDOW_START:]):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
