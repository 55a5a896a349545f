#!/usr/bin/env python3
"""Recovery of the channel after an event, read from the wrdata files of one run and printed as
'name = value' lines for signoff."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, column, crossings, density_error_pct, read_wrdata, transimpedance, window_mean  # noqa: E402


# EVENT

def parse_event(text):
    """NAME=SHARE: the column, and its level as a share of the way from its lowest to its highest value."""
    name, _, share = text.partition("=")
    try:
        share = float(share)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not NAME=SHARE") from None
    if not name or not 0 < share < 1:
        raise argparse.ArgumentTypeError(f"{text} needs a name and a share between 0 and 1")
    return name, share


def event_end(time, columns, events):
    """Latest of the last crossings, in either direction, of each event column through its level."""
    ends = []
    for name, share in events:
        signal = column(columns, name).real
        low, high = float(np.min(signal)), float(np.max(signal))
        if not high > low:
            raise MeasureError(f"{name} never moves")
        level = low + share * (high - low)
        passes = np.concatenate([crossings(time, signal, level, True), crossings(time, signal, level, False)])
        if passes.size == 0:
            raise MeasureError(f"{name} never crosses {level:.6g}")
        ends.append(float(np.max(passes)))
    return max(ends)


# FIRST RIGHT WINDOW

def first_right_window(time, clock, bits, reference, settled_vp, level, start, ohms, full_scale, shift, span, cycles=256, limit_pct=3.0):
    """The first window of cycles clock periods, sliding by one period from the first rising edge
    after start, whose ones density lies within limit_pct of full scale of the density that
    settled_vp, the DC level of vp at the applied input, calls for. Returns (window edges, measured
    density, expected density, error in %)."""
    edges = crossings(time, clock, level)
    edges = edges[edges > start]
    if edges.size < cycles + 1:
        raise MeasureError(f"the record holds {max(edges.size - 1, 0)} cycles after the event, not {cycles}")
    ones = np.interp(edges[:-1], time, bits) > level
    counts = np.concatenate([[0], np.cumsum(ones)])
    best = None
    for first in range(edges.size - cycles):
        window = edges[first:first + cycles + 1]
        measured = (counts[first + cycles] - counts[first]) / cycles
        rest = window_mean(time, reference, window[0], window[-1]) + shift
        error, expected = density_error_pct(measured, rest, settled_vp, span, ohms * full_scale)
        if abs(error) <= limit_pct:
            return window, measured, expected, error
        if best is None or abs(error) < abs(best[0]):
            best = (error, window[-1])
    raise MeasureError(f"no {cycles}-cycle window after the event is within {limit_pct:g}% of full scale "
                       f"(the closest reads {best[0]:+.3g}%, ending at {best[1] * 1e6:.6g} us)")


def settled_level(current, vp, applied):
    """vp at the applied input current, on the straight line through the DC sweep."""
    slope, offset = np.polyfit(current, vp, 1)
    return slope * applied + offset


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="columns: time, the event columns, clock, reference, bits")
    parser.add_argument("--transfer", required=True, help="DC sweep of the same deck: input current, vp")
    parser.add_argument("--event", type=parse_event, action="append", required=True,
                        help="NAME=SHARE, repeated; the event ends at the latest of their last crossings")
    parser.add_argument("--input", type=float, required=True, help="input current after the event, A")
    parser.add_argument("--full-scale", type=float, required=True, help="full-scale input current after the event, A")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--shift", type=float, required=True, help="designed rest-level shift of vp over vcm, V")
    parser.add_argument("--span", type=float, required=True, help="change of vp from all zeros to all ones, V")
    parser.add_argument("--cycles", type=int, default=256)
    parser.add_argument("--limit-pct", type=float, default=3.0, help="density error allowed, in % of full scale")
    arguments = parser.parse_args(argv)

    try:
        columns = read_wrdata(arguments.file)
        time = columns[next(iter(columns))].real
        # Steps far below the printed precision repeat a time value, so only a fall is refused.
        if np.any(np.diff(time) < 0):
            raise MeasureError("time falls between two rows")
        clock, reference, bits = (column(columns, name).real for name in ("clock", "reference", "bits"))
        end = event_end(time, columns, arguments.event)
        sweep = read_wrdata(arguments.transfer)
        if len(sweep) < 2:
            raise MeasureError("the transfer sweep needs input and output")
        current, sweep_vp = (values.real for values in list(sweep.values())[:2])
        ohms = transimpedance(current, sweep_vp)
        settled_vp = settled_level(current, sweep_vp, arguments.input)
        window, measured, expected, error = first_right_window(
            time, clock, bits, reference, settled_vp, arguments.vdd / 2, end, ohms, arguments.full_scale,
            arguments.shift, arguments.span, arguments.cycles, arguments.limit_pct)
    except MeasureError as error:
        print(f"recovery.py: {error}", file=sys.stderr)
        return 1
    print(f"recovery_us = {(window[-1] - end) * 1e6:.6g}")
    print(f"event_us = {end * 1e6:.6g}")
    print(f"window_start_us = {window[0] * 1e6:.6g}")
    print(f"density = {measured:.6g}")
    print(f"expected_density = {expected:.6g}")
    print(f"density_error_pct = {error:.6g}")
    print(f"transimpedance_mohm = {ohms / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
