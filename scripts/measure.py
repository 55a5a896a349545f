#!/usr/bin/env python3
"""Measurements on ngspice wrdata files, printed as 'name = value' lines for signoff."""

import argparse
import math
import sys

import numpy as np

import conversion


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A name that heads two neighbouring columns is a complex vector (real, imaginary).
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")
    names, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} has a row that is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another length than its header")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns, index = {}, 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def column(columns, name):
    if name.lower() not in columns:
        raise MeasureError(f"no column {name}; there are {', '.join(columns)}")
    return columns[name.lower()]


def read_ascii_raw(path):
    """Real vectors of the first plot of an ngspice raw file written with filetype=ascii."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    try:
        header = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line and not line.startswith("\t")}
        count, points = int(header["No. Variables"]), int(header["No. Points"])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values = lines.index("Values:") + 1
        words = " ".join(lines[values:]).split()
    except (KeyError, ValueError, IndexError):
        raise MeasureError(f"{path} is not an ascii raw file") from None
    if count < 1 or points < 1 or len(words) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(words)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name.lower(): table[:, index + 1] for index, name in enumerate(names)}


# CROSSINGS

def crossings(time, signal, level, rising=True):
    """Times at which signal passes level upwards (or downwards), by linear interpolation."""
    above = signal > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - signal[found]) / (signal[found + 1] - signal[found])
    return time[found] + share * (time[found + 1] - time[found])


# START-UP

def settle_time(time, supply, current, tolerance=0.05, supply_share=0.9, least_current=0.1e-6):
    """Seconds from the supply reaching supply_share of its final value to the current staying
    within tolerance of its final value. A reference that never started reads as the whole run."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from row to row")
    start = crossings(time, supply, supply_share * supply[-1])
    if start.size == 0:
        raise MeasureError("the supply never reaches its final value")
    final = current[-1]
    if abs(final) < least_current:
        return time[-1] - start[0]
    outside = np.nonzero(np.abs(current - final) > tolerance * abs(final))[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(settled - start[0], 0.0)


# RECOVERY

def excursion(time, signal):
    """(start, end) of the excursion of signal away from its final value: the first crossing outwards
    and the last crossing back through the level halfway to its farthest point."""
    final = signal[-1]
    peak = signal[np.argmax(np.abs(signal - final))]
    if peak == final:
        raise MeasureError("the input never leaves its final value")
    level = (final + peak) / 2
    outwards = crossings(time, signal, level, rising=peak > final)
    back = crossings(time, signal, level, rising=peak < final)
    if outwards.size == 0 or back.size == 0 or back[-1] <= outwards[0]:
        raise MeasureError("the input does not return from its excursion")
    return outwards[0], back[-1]


def recovery_time(time, signal, start, stop, band, hold, expected=None):
    """Seconds from start to signal staying within band of its final reading, the mean over the last
    hold seconds before stop.

    The final reading must be settled: a signal that still moves by more than a tenth of band within
    that window fails, and so does a reading more than a quarter of band away from expected (the DC
    solution at the same input), which catches an output stuck at a rail.
    """
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from row to row")
    if not band > 0:
        raise MeasureError(f"the band must be positive, not {band:.4g}")
    if stop - hold <= start:
        raise MeasureError(f"the event at {start * 1e6:.6g} us leaves no {hold * 1e6:.6g} us before {stop * 1e6:.6g} us")
    window = (time >= stop - hold) & (time <= stop)
    final = window_mean(time, signal, stop - hold, stop)
    drift = float(np.max(np.abs(signal[window] - final)))
    if drift > band / 10:
        raise MeasureError(f"not settled: the signal moves {drift:.4g} from its mean in the {hold * 1e6:.6g} us "
                           f"before {stop * 1e6:.6g} us, against a band of {band:.4g}")
    if expected is not None and abs(final - expected) > band / 4:
        raise MeasureError(f"not settled: the reading at {stop * 1e6:.6g} us is {final:.6g}, and the DC solution "
                           f"{expected:.6g}, against a band of {band:.4g}")

    indices = np.nonzero((time >= start) & (time <= stop))[0]
    excess = np.abs(signal[indices] - final) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    before, after = indices[last], indices[last + 1]
    share = excess[last] / (excess[last] - excess[last + 1])
    settled = time[before] + share * (time[after] - time[before])
    return max(float(settled - start), 0.0)


def preamp_recovery(record, transfer, full_scale, hold, supply_share=0.9, band_share=0.01):
    """Power-up and overload recovery of the preamp, in seconds, from its transient record (time,
    supply, input, vp) and the DC sweep of vp against the input current from the same deck.

    Power-up runs from the supply reaching supply_share of its final value to the start of the
    overload, and the recovery from the input's return to the end of the record. The band is
    band_share of full scale at the transimpedance of the sweep.
    """
    columns = read_wrdata(record)
    time = columns[list(columns)[0]].real
    supply, current, vp = (column(columns, name).real for name in ("supply", "input", "vp"))
    sweep = read_wrdata(transfer)
    if len(sweep) < 2:
        raise MeasureError("the transfer sweep needs input and output")
    inputs, outputs = (values.real for values in list(sweep.values())[:2])
    ohms = transimpedance(inputs, outputs)
    band = band_share * ohms * full_scale

    rising = crossings(time, supply, supply_share * supply[-1])
    if rising.size == 0:
        raise MeasureError("the supply never reaches its final value")
    overload, back = excursion(time, current)
    applied = current[-1]
    if not inputs.min() <= applied <= inputs.max():
        raise MeasureError(f"the input {applied:.4g} A lies outside the DC sweep")
    order = np.argsort(inputs)
    expected = float(np.interp(applied, inputs[order], outputs[order]))
    return {
        "power_up": recovery_time(time, vp, rising[0], overload, band, hold, expected),
        "overload_recovery": recovery_time(time, vp, back, time[-1], band, hold, expected),
    }


# LOOP GAIN

def phase_margin(frequency, loop_gain):
    """(margin in degrees, frequency) at the worst falling unity crossing of the loop gain.

    The loop gain is the return ratio T of 1 + T, so a stable loop starts near 0 degrees.
    """
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise from row to row")
    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    falling = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if falling.size == 0:
        raise MeasureError("the loop gain never falls through unity")
    results = []
    for index in falling:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        unity = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((180 + angle, unity))
    return min(results)


# LINEARITY

def nonlinearity_pct(inputs, outputs, full_scale):
    """End-point nonlinearity, as the largest input-referred deviation in % of full_scale."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size < 3 or inputs.size != outputs.size:
        raise MeasureError("nonlinearity needs three or more pairs of input and output")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    slope = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    if slope == 0 or not math.isfinite(slope):
        raise MeasureError("the output does not move between the end points")
    line = outputs[0] + slope * (inputs - inputs[0])
    return float(np.max(np.abs((outputs - line) / slope)) / full_scale * 100)


# DENSITY

def window_count(time, clock, vi, bits, level, step):
    """Ones that drive the DAC in the counted window, corrected by vi at the falling edges that
    bound it, as (corrected ones, raw ones, window start, window end)."""
    falling = crossings(time, clock, level, rising=False)
    try:
        first, last = conversion.window(falling, time[-1])
        # The flip-flop takes the bit at each falling edge, so it is read a quarter period later.
        sampled = np.interp(falling[first:last] + conversion.period() / 4, time, bits) > level
        vi_start, vi_end = np.interp([falling[first], falling[last]], time, vi)
        count = conversion.corrected_count(sampled, vi_start, vi_end, step)
    except conversion.WindowError as error:
        raise MeasureError(str(error)) from None
    return count, int(np.count_nonzero(sampled)), falling[first], falling[last]


def stray_transitions(time, clock, bits, level):
    """Transitions of the DAC bit that do not follow a falling clock edge within a tenth of a period.

    The flip-flop can only change on its clock, so each of these marks a wrong solution of the run.
    """
    falling = crossings(time, clock, level, rising=False)
    changes = np.concatenate([crossings(time, bits, level), crossings(time, bits, level, rising=False)])
    before = np.searchsorted(falling, changes, side="right") - 1
    late = changes - falling[np.maximum(before, 0)]
    return int(np.count_nonzero((before < 0) | (late > conversion.period() / 10)))


def window_mean(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the averaging window holds fewer than two samples")
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def transimpedance(inputs, outputs):
    """Ohms of the preamp from a DC sweep: the fall of the output between the end points over
    the rise of the input. Positive input current lowers vp, so a sound preamp reads positive."""
    inputs, outputs = np.asarray(inputs, float).real, np.asarray(outputs, float).real
    if inputs.size < 2 or inputs.size != outputs.size:
        raise MeasureError("the transimpedance needs two or more pairs of input and output")
    order = np.argsort(inputs)
    inputs, outputs = inputs[order], outputs[order]
    if inputs[-1] <= inputs[0]:
        raise MeasureError("the input does not move between the end points")
    ohms = (outputs[0] - outputs[-1]) / (inputs[-1] - inputs[0])
    if not ohms > 0:
        raise MeasureError(f"the output rises with the input current ({ohms:.4g} Ohm)")
    return float(ohms)


def density_error_pct(measured, rest, vp_mean, span, full_scale_volts):
    """Ones density against the density that vp calls for, in % of full scale.

    rest is the level of vp that gives half ones (vcm plus the designed shift), span the change of
    vp from all zeros to all ones, and full_scale_volts the change of vp at full-scale current.
    """
    expected = 0.5 + (rest - vp_mean) / span
    return (measured - expected) * span / full_scale_volts * 100, expected


def channel_density(record, transfer, full_scale, vdd, step):
    """Figures of one channel transient: its wrdata record (time, clock, vi, reference, vp, bits) and
    the DC sweep of vp against the input current from the same deck."""
    columns = read_wrdata(record)
    time = columns[list(columns)[0]].real
    clock, integrator, reference, vp, bits = (column(columns, name).real for name in ("clock", "vi", "reference", "vp", "bits"))
    count, raw, start, stop = window_count(time, clock, integrator, bits, vdd / 2, step)
    sweep = read_wrdata(transfer)
    if len(sweep) < 2:
        raise MeasureError("the transfer sweep needs input and output")
    ohms = transimpedance(*list(sweep.values())[:2])
    vp_mean = window_mean(time, vp, start, stop)
    expected = conversion.expected_density(vp_mean, window_mean(time, reference, start, stop))
    density = count / conversion.CYCLES
    return {
        "transimpedance_mohm": ohms / 1e6,
        "density": density,
        "raw_density": raw / conversion.CYCLES,
        "expected_density": expected,
        "vp_mean": vp_mean,
        "window_start_us": start * 1e6,
        "density_error_pct": abs(conversion.error_pct(density, expected, ohms * full_scale)),
        "stray_transitions": stray_transitions(time, clock, bits, vdd / 2),
    }


# NOISE

def noise_share_pct(vectors, within, suffix, total="onoise_spectrum"):
    """Mean over frequency of the output noise power of the devices whose names hold within and end
    in suffix, in % of the total output noise power."""
    if total not in vectors:
        raise MeasureError(f"no vector {total}")
    chosen = [name for name in vectors if name.startswith("onoise_") and within in name and name.endswith(suffix)]
    if not chosen:
        raise MeasureError(f"no device noise vector holds {within} and ends in {suffix}")
    power = sum(vectors[name] ** 2 for name in chosen)
    if np.any(vectors[total] <= 0):
        raise MeasureError("the total output noise is not positive")
    return float(100 * np.mean(power / vectors[total] ** 2)), len(chosen)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    settle = commands.add_parser("settle", help="columns: time, supply, bias current")
    settle.add_argument("file")
    margin = commands.add_parser("margin", help="columns: frequency, complex loop gain")
    margin.add_argument("file")
    margin.add_argument("--column", default=None, help="the loop gain's name, if not the second column")
    linearity = commands.add_parser("linearity", help="columns: input current, output voltage")
    linearity.add_argument("file")
    linearity.add_argument("--full-scale", type=float, required=True, help="full-scale input, in the input's unit")
    bits = commands.add_parser("density", help="columns: time and the vectors clock, vi, reference, vp, bits")
    bits.add_argument("file")
    bits.add_argument("--vdd", type=float, required=True)
    bits.add_argument("--transfer", required=True, help="DC sweep of the same deck: input current, vp")
    bits.add_argument("--full-scale", type=float, required=True, help="full-scale input current, A")
    bits.add_argument("--step", type=float, required=True, help="fall of vi per one more than balance, V")
    recovery = commands.add_parser("recovery", help="columns: time and the vectors supply, input, vp")
    recovery.add_argument("file")
    recovery.add_argument("--transfer", required=True, help="DC sweep of the same deck: input current, vp")
    recovery.add_argument("--full-scale", type=float, required=True, help="full-scale input current, A")
    recovery.add_argument("--hold", type=float, default=100e-6, help="window that gives the final reading, s")
    share = commands.add_parser("noise-share", help="ascii raw file of the device noise densities")
    share.add_argument("file")
    share.add_argument("--within", required=True, help="part of the device names, such as xpreamp")
    share.add_argument("--suffix", required=True, help="end of the device names, such as .nr1 for rhigh")
    arguments = parser.parse_args(argv)

    if arguments.command == "noise-share":
        try:
            percent, devices = noise_share_pct(read_ascii_raw(arguments.file), arguments.within.lower(), arguments.suffix.lower())
        except MeasureError as error:
            print(f"measure.py: {error}", file=sys.stderr)
            return 1
        print(f"noise_share_pct = {percent:.6g}")
        print(f"noise_devices = {devices}")
        return 0

    try:
        columns = read_wrdata(arguments.file)
        names = list(columns)
        if arguments.command == "settle":
            if len(names) < 3:
                raise MeasureError("settle needs time, supply and current")
            seconds = settle_time(*(columns[name].real for name in names[:3]))
            print(f"settle_us = {seconds * 1e6:.6g}")
        elif arguments.command == "margin":
            gain = column(columns, arguments.column) if arguments.column else columns[names[1]]
            if not np.iscomplexobj(gain):
                raise MeasureError("the loop gain must be complex")
            degrees, unity = phase_margin(columns[names[0]].real, gain)
            print(f"phase_margin_deg = {degrees:.6g}")
            print(f"unity_hz = {unity:.6g}")
        elif arguments.command == "linearity":
            if len(names) < 2:
                raise MeasureError("linearity needs input and output")
            print(f"nonlinearity_pct = {nonlinearity_pct(columns[names[0]].real, columns[names[1]].real, arguments.full_scale):.6g}")
        elif arguments.command == "recovery":
            times = preamp_recovery(arguments.file, arguments.transfer, arguments.full_scale, arguments.hold)
            print(f"power_up_us = {times['power_up'] * 1e6:.6g}")
            print(f"overload_recovery_us = {times['overload_recovery'] * 1e6:.6g}")
        else:
            figures = channel_density(arguments.file, arguments.transfer, arguments.full_scale, arguments.vdd, arguments.step)
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
