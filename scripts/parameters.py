#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CHANNEL = ROOT / "circuits" / "channel.spice"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

NAMES = (
    "z_ohm", "vp_rest", "vp_low", "vp_high", "pole_hz", "noise_a_rthz",
    "rin_cint_s", "rdac_cint_s", "vp_null", "integrator_gain", "vi_low", "vi_high",
    "comparator_offset_v", "vd_low", "vd_high",
)

# DECKS AND THEIR OUTPUTS
# The comparator transient is the longest run, so it is started first.
DECKS = {
    "model_comparator.sp": {"files": ["model_comparator.dat"], "printed": []},
    "model_preamp.sp": {"files": ["model_preamp_dc.dat", "model_preamp_ac.dat"],
                        "printed": ["noise_total_a", "noise_band_hz"]},
    "model_integrator.sp": {"files": ["model_integrator_wide.dat", "model_integrator_fine.dat"],
                            "printed": ["vd_low_v", "vd_high_v", "rin_cint", "rdac_cint"]},
}

# Output lines that condemn a run whatever its exit status. A singular matrix or a failed gmin
# stepping is not among them, because ngspice warns of both on the way to an operating point that
# source stepping then completes, and a failed source stepping is.
FAILURES = re.compile(
    r"^(?!\s*warning:\s*(?:dynamic|true) gmin stepping failed)(?:\s*error\b.*|.*(?:\berror:|too small|\bfailed\b|aborted|iteration limit|checkvalid"
    r"|no such vector|doanalyses).*)$",
    re.IGNORECASE | re.MULTILINE,
)
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)

LINEAR_SPAN_V = 0.05  # vi within this of vcm is fitted for the integrator gain
DECISION_DELAY = 0.4  # decision read this share of a period after its rising edge


class ParameterError(Exception):
    pass


# DECK ASSEMBLY

def spiceinit(pdk_root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]
    return "\n".join(lines) + "\n"


def conversion_parameters():
    return (f".param vcm_level={conversion.VCM!r} shift_level={conversion.SHIFT!r} "
            f"clock_period={conversion.period()!r} first_rising={conversion.FIRST_RISING_S!r}")


def replaced(line):
    """An .include that the assembly replaces: a circuit of the project or the standard cells."""
    found = INCLUDE.match(line)
    return bool(found) and ("circuits/" in found[1] or found[1].endswith("sg13g2_stdcell.spice"))


def assemble(deck, header, netlist, channel, pdk_root):
    """Title, header, conversion constants, cells, then the deck body without its circuit includes.

    An .include of channel.spice in the body brings in the channel subcircuit, and one of the
    standard cells brings in the kit's cells from pdk_root.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise ParameterError("the deck has no title line")
    title, body = lines[0], lines[1:]
    includes = [INCLUDE.match(line)[1] for line in body if INCLUDE.match(line)]
    parts = [title, header.rstrip("\n"), conversion_parameters(), netlist.rstrip("\n")]
    if any(path.endswith("channel.spice") for path in includes):
        parts.append("\n".join(line for line in channel.splitlines() if not INCLUDE.match(line)))
    if any(path.endswith("sg13g2_stdcell.spice") for path in includes):
        parts.append(f".include {pdk_root}/{STDCELLS}")
    parts.append("\n".join(line for line in body if not replaced(line)))
    return "\n".join(parts) + "\n"


def header_parameter(header, name):
    found = re.findall(rf"^\s*\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)", header, re.IGNORECASE | re.MULTILINE)
    if not found:
        raise ParameterError(f"the header sets no {name}")
    return float(found[-1])


# RUNS

def check_log(name, returncode, log):
    if returncode != 0:
        raise ParameterError(f"{name}: ngspice ended with status {returncode}")
    failure = FAILURES.search(log)
    if failure:
        raise ParameterError(f"{name}: {failure[0].strip()}")


def printed_values(name, log, wanted):
    """Values that this run printed as 'name = value', each of them finite."""
    found = {}
    for key, text in PRINTED.findall(log):
        found.setdefault(key.lower(), []).append(text)
    values = {}
    for key in wanted:
        if key not in found:
            raise ParameterError(f"{name}: the run printed no {key}")
        try:
            value = float(found[key][-1])
        except ValueError:
            raise ParameterError(f"{name}: {key} = {found[key][-1]} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{name}: {key} is not finite")
        values[key] = value
    return values


def run_deck(name, text, workdir, files):
    for file in files:
        (workdir / file).unlink(missing_ok=True)
    (workdir / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (workdir / name).with_suffix(".log").write_text(log)
    check_log(name, done.returncode, log)
    for file in files:
        if not (workdir / file).is_file():
            raise ParameterError(f"{name}: the run wrote no {file}")
    return log


def columns(path, names):
    try:
        table = read_wrdata(path)
    except MeasureError as error:
        raise ParameterError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise ParameterError(f"{path} has no column {', '.join(missing)}")
    return [np.real(table[name]) for name in names]


# PREAMP

def preamp_transfer(current, vp, full_scale):
    """z_ohm, vp_rest, vp_low and vp_high from a DC sweep of the input current to +/-4 full scale."""
    current, vp = np.asarray(current, float), np.asarray(vp, float)
    if current.size < 3 or np.any(np.diff(current) <= 0):
        raise ParameterError("the input sweep does not rise point by point")
    reach = 4 * full_scale * (1 - 1e-6)
    if current[0] > -reach or current[-1] < reach:
        raise ParameterError("the input sweep does not reach four times full scale")
    low, rest, high = np.interp([-0.5 * full_scale, 0.0, 0.5 * full_scale], current, vp)
    return {"z_ohm": (low - high) / full_scale, "vp_rest": rest,
            "vp_low": float(vp.min()), "vp_high": float(vp.max())}


def corner_frequency(frequency, magnitude):
    """Frequency where the magnitude first falls to 1/sqrt(2) of its first point, interpolated in
    log frequency and dB."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ParameterError("the frequency sweep is not positive and rising")
    if np.any(magnitude <= 0):
        raise ParameterError("the transimpedance has a point at zero")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0:
        raise ParameterError("the transimpedance stays within 3 dB over the sweep")
    index = below[0]
    level = 20 * np.log10(magnitude[index - 1:index + 1])
    place = np.log10(frequency[index - 1:index + 1])
    share = (20 * math.log10(target) - level[0]) / (level[1] - level[0])
    return float(10 ** (place[0] + share * (place[1] - place[0])))


def white_density(total, band_hz):
    """Flat density with the same total over the band."""
    if not total > 0 or not band_hz > 0:
        raise ParameterError("the noise total and its band must be positive")
    return total / math.sqrt(band_hz)


# INTEGRATOR

def null_crossing(vp, vi, vcm):
    """vp where vi crosses vcm, and |dvi/dvp| there from a straight fit over the points on either
    side of the crossing that lie within LINEAR_SPAN_V of vcm."""
    vp, difference = np.asarray(vp, float), np.asarray(vi, float) - np.asarray(vcm, float)
    if vp.size < 3 or np.any(np.diff(vp) <= 0):
        raise ParameterError("the vp sweep does not rise point by point")
    above = difference > 0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise ParameterError(f"vi crosses vcm {changes.size} times in the vp sweep, not once")
    index = changes[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    null = vp[index] + share * (vp[index + 1] - vp[index])

    linear = np.abs(difference) < LINEAR_SPAN_V
    first, last = index + 1, index
    while first > 0 and linear[first - 1]:
        first -= 1
    while last + 1 < vp.size and linear[last + 1]:
        last += 1
    if last - first + 1 < 3:
        raise ParameterError("the vp sweep holds fewer than three points in A2's linear range")
    slope = np.polyfit(vp[first:last + 1], difference[first:last + 1], 1)[0]
    return float(null), float(abs(slope))


def output_limits(vi):
    vi = np.asarray(vi, float)
    if vi.size < 2:
        raise ParameterError("the vp sweep holds fewer than two points")
    return float(vi.min()), float(vi.max())


# COMPARATOR

def comparator_threshold(time_s, vi, vcm, decision, supply):
    """vi - vcm at the first rising edge whose decision flips, on a ramp of vi that rises across vcm."""
    time_s = np.asarray(time_s, float)
    if time_s.size < 2 or np.any(np.diff(time_s) < 0):
        raise ParameterError("the transient's time does not rise")
    period = conversion.period()
    count = int(math.floor((time_s[-1] - conversion.FIRST_RISING_S) / period - DECISION_DELAY)) + 1
    if count < 2:
        raise ParameterError("the transient holds fewer than two decisions")
    edges = conversion.FIRST_RISING_S + period * np.arange(count)
    reads = edges + DECISION_DELAY * period
    high = np.interp(reads, time_s, decision) > 0.5 * np.interp(reads, time_s, supply)
    if high[0]:
        raise ParameterError("the comparator decides high at the start of the ramp")
    if not high.any():
        raise ParameterError("the comparator never decides high on the ramp")
    flip = np.argmax(high)
    return float(np.interp(edges[flip], time_s, np.asarray(vi, float) - np.asarray(vcm, float)))


# ALL PARAMETERS

def measure_parameters(header, netlist, workdir, full_scale_na, jobs=1):
    """Model parameters at the corner of the header file, from the cells of the netlist file.

    Runs the model decks in workdir, at most jobs at a time, and returns a dict of NAMES in SI
    units. Any failed run or reading raises ParameterError.
    """
    header_text, netlist_text = Path(header).read_text(), Path(netlist).read_text()
    if not math.isclose(header_parameter(header_text, "full_scale_na"), full_scale_na, rel_tol=1e-9):
        raise ParameterError(f"the header's full_scale_na is not {full_scale_na}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ParameterError("PDK_ROOT is not set")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit(pdk_root))
    channel = CHANNEL.read_text()

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, 2))) as pool:
        futures = {}
        for name, outputs in DECKS.items():
            text = assemble((BENCHES / name).read_text(), header_text, netlist_text, channel, pdk_root)
            futures[name] = pool.submit(run_deck, name, text, workdir, outputs["files"])
        logs = {name: future.result() for name, future in futures.items()}
    printed = {}
    for name, outputs in DECKS.items():
        printed.update(printed_values(name, logs[name], outputs["printed"]))

    # PREAMP
    full_scale = full_scale_na * 1e-9
    current, vp = columns(workdir / "model_preamp_dc.dat", ["i-sweep", "v(vp)"])
    result = preamp_transfer(current, vp, full_scale)
    frequency, magnitude = columns(workdir / "model_preamp_ac.dat", ["frequency", "transimpedance"])
    result["pole_hz"] = corner_frequency(frequency, magnitude)
    result["noise_a_rthz"] = white_density(printed["noise_total_a"], printed["noise_band_hz"])

    # INTEGRATOR AND DAC
    result["rin_cint_s"] = printed["rin_cint"]
    result["rdac_cint_s"] = printed["rdac_cint"]
    vp, vi, vcm = columns(workdir / "model_integrator_fine.dat", ["v(vp)", "v(vi)", "v(vcm)"])
    result["vp_null"], result["integrator_gain"] = null_crossing(vp, vi, vcm)
    (vi,) = columns(workdir / "model_integrator_wide.dat", ["v(vi)"])
    result["vi_low"], result["vi_high"] = output_limits(vi)
    result["vd_low"] = printed["vd_low_v"]
    result["vd_high"] = printed["vd_high_v"]

    # COMPARATOR
    time_s, supply, vi, vcm, decision = columns(
        workdir / "model_comparator.dat", ["time", "v(vdd)", "v(vi)", "v(inn)", "v(decision)"])
    result["comparator_offset_v"] = comparator_threshold(time_s, vi, vcm, decision, supply)

    result = {name: float(result[name]) for name in NAMES}
    for name, value in result.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
    return result


def main():
    parser = argparse.ArgumentParser(description="Measures the modulator model's parameters at one corner.")
    parser.add_argument("--header", required=True, help="model lines, options and parameters of the corner")
    parser.add_argument("--netlist", required=True, help="subcircuits of the leaf cells")
    parser.add_argument("--workdir", required=True)
    parser.add_argument("--full-scale-na", type=float, required=True)
    parser.add_argument("--jobs", type=int, choices=(1, 2), default=1)
    arguments = parser.parse_args()

    start = time.monotonic()
    try:
        result = measure_parameters(arguments.header, arguments.netlist, arguments.workdir,
                                    arguments.full_scale_na, jobs=arguments.jobs)
    except ParameterError as error:
        print(f"parameters.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6e}")
    print(f"wall_time_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
