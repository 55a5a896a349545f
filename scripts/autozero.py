#!/usr/bin/env python3
"""Measurements of the preamp's auto-zero mode on ngspice wrdata files, printed as 'name = value' lines for signoff."""

import argparse
import math
import sys

import numpy as np

import conversion
from measure import MeasureError, column, crossings, read_wrdata


# READING

def real_columns(path, count):
    columns = read_wrdata(path)
    if len(columns) != count or any(np.iscomplexobj(values) for values in columns.values()):
        raise MeasureError(f"{path} must hold exactly {count} real columns, not {', '.join(columns)}")
    return list(columns.values())


# OFFSET

def period_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    times = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([edges[:1], values[inside], edges[1:]])
    return float(np.trapezoid(samples, times) / (stop - start))


def offset_estimates(time, vi, current, frame_start, period, periods, cint, gain):
    """Per-period estimates of the input current that zeroes the integrator's mean current, A.

    Each whole period gives iin_mean - I / G, with I = cint (vi(end) - vi(start)) / period the
    integrator's mean current and G the signed gain from iin to that current. The last periods
    whole periods after frame_start that end within the record are used.
    """
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise from row to row")
    if not period > 0 or not cint > 0:
        raise MeasureError("the period and cint must be positive")
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("the gain must be finite and not zero")
    if periods < 2:
        raise MeasureError("the spread of the estimates needs two or more periods")

    # Rounding may put the end of the record a hair before the end of its last whole period.
    whole = math.floor((time[-1] - frame_start) / period + 1e-9)
    if whole < periods:
        raise MeasureError(f"the record holds {max(whole, 0)} whole periods after {frame_start * 1e6:.6g} us, not {periods}")
    bounds = frame_start + period * np.arange(whole - periods, whole + 1)
    if bounds[0] < time[0]:
        raise MeasureError(f"the record starts at {time[0] * 1e6:.6g} us, after the first period used ({bounds[0] * 1e6:.6g} us)")

    inputs, corrections = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if np.count_nonzero((time >= start) & (time <= stop)) < 2:
            raise MeasureError(f"the period from {start * 1e6:.6g} us holds fewer than two samples")
        vi_start, vi_stop = np.interp([start, stop], time, vi)
        integrator = cint * (vi_stop - vi_start) / period  # I
        inputs.append(period_mean(time, current, start, stop))
        corrections.append(integrator / gain)
    return np.array(inputs) - np.array(corrections), np.array(corrections)


def input_offset(path, frame_start, period, periods, cint, gain, tolerance_pa):
    time, vi, current = real_columns(path, 3)
    estimates, corrections = offset_estimates(time, vi, current, frame_start, period, periods, cint, gain)
    figures = {
        "input_pa": float(np.mean(estimates)) * 1e12,
        "correction_pa": float(np.mean(corrections)) * 1e12,
        "spread_pa": float(np.ptp(estimates)) * 1e12,
    }
    if not figures["spread_pa"] <= tolerance_pa:
        listed = ", ".join(f"{value * 1e12:.4g}" for value in estimates)
        raise MeasureError(f"not settled: the estimates of the last {periods} periods ({listed} pA) spread by "
                           f"{figures['spread_pa']:.4g} pA, more than {tolerance_pa:.4g} pA")
    return figures


# SPECTRA

def spectrum(path):
    frequency, values = real_columns(path, 2)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency must be positive and rise from row to row")
    if np.any(values <= 0):
        raise MeasureError(f"{path} holds a value that is not positive, which log-log interpolation cannot take")
    return frequency, values


def check_covers(path, frequency, low, high, slack=1e-6):
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasureError(f"{path} spans {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, which does not cover "
                           f"{low:.6g} to {high:.6g} Hz")


def loglog(frequency, values, at):
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def power_law_integral(frequency, values):
    """Integral of values over frequency, each segment a power law as log-log interpolation draws it."""
    steps = np.log(frequency[1:] / frequency[:-1])
    rise = np.log(values[1:] / values[:-1]) / steps + 1  # exponent k + 1 of values ~ f^k
    power = rise * steps
    flat = np.abs(power) < 1e-9
    growth = np.where(flat, steps, np.expm1(power) / np.where(flat, 1.0, rise))
    return float(np.sum(values[:-1] * frequency[:-1] * growth))


def flicker_weight(frequency, delay):
    # w(f) = (2 sin(pi f T))^2
    return (2 * np.sin(np.pi * np.asarray(frequency) * delay)) ** 2


# NOISE

def noise_bandwidth(path):
    """(noise bandwidth, -3 dB frequency) of a closed null loop from its magnitude file, Hz.

    The loop is taken as flat below the file's first point, which a decade below the -3 dB
    frequency leaves out about a tenth of the bandwidth otherwise.
    """
    frequency, magnitude = spectrum(path)
    power = magnitude ** 2
    reference = power[0]
    below = np.nonzero(power < reference / 2)[0]
    if below.size == 0:
        raise MeasureError(f"{path} never falls 3 dB below its value at {frequency[0]:.6g} Hz")
    index = below[0]
    share = np.log(reference / 2 / power[index - 1]) / np.log(power[index] / power[index - 1])
    corner = float(frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share)
    if corner < 10 * frequency[0] * (1 - 1e-6):
        raise MeasureError(f"{path} starts at {frequency[0]:.6g} Hz, less than a decade below its -3 dB frequency {corner:.6g} Hz")
    if frequency[-1] < 10 * corner * (1 - 1e-6):
        raise MeasureError(f"{path} ends at {frequency[-1]:.6g} Hz, less than a decade above its -3 dB frequency {corner:.6g} Hz")

    # f_n = (f_lowest |H(f_lowest)|^2 + integral of |H|^2 df) / |H(f_lowest)|^2
    return (frequency[0] * reference + power_law_integral(frequency, power)) / reference, corner


def noise_estimate(a1, an, loop_z, loop_n, referral, f_az, low, high, white_at, delay, per_decade=2000):
    """Input-referred noise with az = 1 over low to high: the channel's own density, An's white density
    folded by both phases' sampling, and An's flicker left after the null."""
    if not 0 < low < high or not f_az > 0 or not white_at > 0 or not delay > 0:
        raise MeasureError("low, high, f_az, white_at and delay must be positive, and low below high")
    channel = spectrum(a1)
    check_covers(a1, channel[0], low, high)
    nulling = spectrum(an)
    check_covers(an, nulling[0], min(low, white_at), max(high, white_at))
    per_volt = spectrum(referral)
    check_covers(referral, per_volt[0], low, high)
    bandwidth_z, _ = noise_bandwidth(loop_z)
    bandwidth_n, _ = noise_bandwidth(loop_n)

    # FOLD
    # fold = 2 f_n,Z / f_az + 2 f_n,N / f_az
    fold = 2 * bandwidth_z / f_az + 2 * bandwidth_n / f_az

    # AN AT A1'S INPUT
    # S_w = S_an(f_white)
    # S_f(f) = max(S_an(f) - S_w, 0)
    # S_x(f) = S_w fold + S_f(f) w(f)
    count = max(int(per_decade * math.log10(high / low)) + 1, 2)
    grid = np.logspace(math.log10(low), math.log10(high), count)
    white = float(loglog(*nulling, white_at)) ** 2
    flicker = np.maximum(loglog(*nulling, grid) ** 2 - white, 0.0)
    at_input = white * fold + flicker * flicker_weight(grid, delay)

    # INPUT-REFERRED CURRENT
    # S_i(f) = S_a1(f) + S_x(f) |R(f)|^2
    a1_power = float(np.trapezoid(loglog(*channel, grid) ** 2, grid))
    an_power = float(np.trapezoid(at_input * loglog(*per_volt, grid) ** 2, grid))

    figures = {
        "input_pa_rms": math.sqrt(a1_power + an_power) * 1e12,
        "a1_pa_rms": math.sqrt(a1_power) * 1e12,
        "an_pa_rms": math.sqrt(an_power) * 1e12,
        "fold_factor": fold,
        "bandwidth_z_hz": bandwidth_z,
        "bandwidth_n_hz": bandwidth_n,
    }
    for name, value in figures.items():
        if not math.isfinite(value) or value < 0:
            raise MeasureError(f"{name} is {value}")
    return figures


# CONVERTED ZERO

def converted_zero(record, ohms, window_start, vdd, step):
    """Ones density of the channel at zero input over the CYCLES clock cycles from the first falling
    edge at or after window_start, corrected by vi at the edges that bound them, and the input current
    that the density's distance from half calls for.

    record holds time, clock, vi and bits, and ohms is the preamp's transimpedance at the corner.
    """
    columns = read_wrdata(record)
    time = columns[list(columns)[0]].real
    clock, integrator, bits = (column(columns, name).real for name in ("clock", "vi", "bits"))
    falling = crossings(time, clock, vdd / 2, rising=False)
    first = int(np.searchsorted(falling, window_start))
    last = first + conversion.CYCLES
    if last >= falling.size or falling[last] + conversion.period() / 4 > time[-1]:
        raise MeasureError(f"the record ends before {conversion.CYCLES} cycles from {window_start * 1e6:.6g} us")
    sampled = np.interp(falling[first:last] + conversion.period() / 4, time, bits) > vdd / 2
    vi_start, vi_end = np.interp([falling[first], falling[last]], time, integrator)
    try:
        count = conversion.corrected_count(sampled, vi_start, vi_end, step)
    except conversion.WindowError as error:
        raise MeasureError(str(error)) from None
    if not ohms > 0:
        raise MeasureError("the transimpedance must be positive")
    density = count / conversion.CYCLES

    # Positive input current lowers vp and raises the density by Z / SPAN per ampere.
    return {
        "density": density,
        "converted_zero_pa": (density - 0.5) * conversion.SPAN / ohms * 1e12,
        "window_start_us": falling[first] * 1e6,
        "transimpedance_mohm": ohms / 1e6,
    }


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    offset = commands.add_parser("offset", help="columns: time, vi, input current")
    offset.add_argument("file")
    offset.add_argument("--period", type=float, required=True, help="az period, s")
    offset.add_argument("--frame-start", type=float, required=True, help="start of one az frame, s")
    offset.add_argument("--periods", type=int, required=True, help="whole periods read at the end of the record")
    offset.add_argument("--cint", type=float, required=True, help="integrating capacitor, F")
    offset.add_argument("--gain", type=float, required=True, help="signed gain from iin to the integrator's current")
    offset.add_argument("--tolerance-pa", type=float, required=True, help="largest spread of the period estimates, pA")
    noise = commands.add_parser("noise", help="files of two columns: frequency, density or magnitude")
    noise.add_argument("--a1", required=True, help="input-referred current density with An detached, A/sqrt(Hz)")
    noise.add_argument("--an", required=True, help="An's input-referred voltage density, V/sqrt(Hz)")
    noise.add_argument("--loop-z", required=True, help="magnitude from An's input to the stored voltage, phase Z")
    noise.add_argument("--loop-n", required=True, help="magnitude from An's input to the stored voltage, phase N")
    noise.add_argument("--referral", required=True, help="input current per volt at A1's input, A/V")
    noise.add_argument("--f-az", type=float, required=True, help="az rate, Hz")
    noise.add_argument("--low", type=float, required=True, help="lower end of the band, Hz")
    noise.add_argument("--high", type=float, required=True, help="upper end of the band, Hz")
    noise.add_argument("--white-at", type=float, required=True, help="frequency of An's white density, Hz")
    noise.add_argument("--delay", type=float, required=True, help="time from a sample to its use, s")
    zero = commands.add_parser("zero", help="columns: time, clock, vi, bits")
    zero.add_argument("file")
    zero.add_argument("--ohms", type=float, required=True, help="transimpedance of the preamp at the corner")
    zero.add_argument("--window-start", type=float, required=True, help="the window opens at the first falling edge after this, s")
    zero.add_argument("--vdd", type=float, required=True)
    zero.add_argument("--step", type=float, required=True, help="fall of vi per one more than balance, V")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "offset":
            figures = input_offset(arguments.file, arguments.frame_start, arguments.period, arguments.periods,
                                   arguments.cint, arguments.gain, arguments.tolerance_pa)
        elif arguments.command == "zero":
            figures = converted_zero(arguments.file, arguments.ohms, arguments.window_start, arguments.vdd, arguments.step)
        else:
            figures = noise_estimate(arguments.a1, arguments.an, arguments.loop_z, arguments.loop_n, arguments.referral,
                                     arguments.f_az, arguments.low, arguments.high, arguments.white_at, arguments.delay)
    except MeasureError as error:
        print(f"autozero.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
