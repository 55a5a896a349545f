#!/usr/bin/env python3
"""Writes doc/corner_crossings.rst from the output folder of a signoff run of the crossings."""

import argparse
import csv
import datetime
import itertools
import json
import math
import sys
import textwrap
import tomllib
from pathlib import Path


class ResultsError(Exception):
    pass


CONDITION_WORDS = {
    "full_scale_na": "{} nA range",
    "ramp_us": "{} us ramp",
}


# READING

def read_config(path):
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path} is not TOML: {error}") from None
    corners, rows = config.get("corner", []), config.get("spec", [])
    if not corners or not rows:
        raise ResultsError(f"{path} has no [[corner]] or no [[spec]] table")
    return config


def read_values(path):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise ResultsError(f"{path} line {number} has {len(line)} fields, not 5")
        row, where, value, _, netlist = line
        try:
            value = float(value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ResultsError(f"{path} line {number} has the value {line[2]!r}, which is no finite number")
        values[row, where] = (value, netlist)
    return values


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ResultsError(f"{path} is not JSON: {error}") from None
    try:
        verdict, items = report["verdict"], report["checks"]["spec"]["items"]
        statuses = {item["name"]: (item["status"], item.get("text", "")) for item in items}
    except (KeyError, TypeError):
        raise ResultsError(f"{path} has no verdict or no items of the spec check") from None
    return report["name"], verdict, statuses


# TABLE

def conditions(row):
    at = row.get("at", {})
    names = list(at)
    lists = [value if isinstance(value, list) else [value] for value in at.values()]
    return [list(zip(names, combination)) for combination in itertools.product(*lists)]


def where(corner, condition):
    return " ".join([corner, *(f"{name}={value}" for name, value in condition)])


def condition_words(condition):
    return ", ".join(CONDITION_WORDS.get(name, name + " {}").format(value) for name, value in condition)


def limit_words(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "no limit"


def report_limits(row):
    """The limits as report.json words them in an item's text."""
    return ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if row.get(key) is not None)


def shortfall(row, value):
    """How far value lies outside the row's limits, or 0 inside them."""
    below = row["min"] - value if row.get("min") is not None else 0
    above = value - row["max"] if row.get("max") is not None else 0
    return max(below, above, 0)


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def build_lines(config, values, statuses):
    """Table lines, the misses and the failed rows, and the netlists that the values came from."""
    corners = [corner["name"] for corner in config["corner"]]
    lines, misses, failed, netlists = [], [], [], set()
    for row in config["spec"]:
        name = row["name"]
        if name not in statuses:
            raise ResultsError(f"the report has no item for row {name}")
        status, text = statuses[name]

        # CELLS OF EACH CONDITION
        grid, row_misses = [], []
        for condition in conditions(row):
            cells = []
            for corner in corners:
                found = values.get((name, where(corner, condition)))
                if found is None:
                    if status == "pass":
                        raise ResultsError(f"row {name} passed but has no value at {where(corner, condition)}")
                    cells.append("no value")
                    continue
                value, netlist = found
                netlists.add(netlist)
                off = shortfall(row, value)
                if off > 0:
                    row_misses.append((row, condition, corner, value, off))
                    cells.append(f"{number(value)} (miss)")
                else:
                    cells.append(number(value))
            grid.append((condition, cells))

        # STALE RUN
        # A run made before the limits were edited would be judged by the old ones.
        measured = any(cell != "no value" for _, cells in grid for cell in cells)
        if measured and f"({report_limits(row)})" not in text:
            raise ResultsError(f"the run judged row {name} by other limits than the configuration's ({text}); run it again")

        # VERDICTS
        for condition, cells in grid:
            if any(cell.endswith("(miss)") for cell in cells):
                verdict = "miss"
            elif "no value" in cells:
                verdict = "failed"
            elif status == "pass" or row_misses:
                verdict = "pass"
            else:
                verdict = "fail, see below"
            figure = row["figure"] + (f" ({condition_words(condition)})" if condition else "")
            lines.append([figure, limit_words(row), *cells, verdict])
        misses += row_misses
        if status != "pass" and not row_misses:
            failed.append((name, text))
    expected = {(row["name"], where(corner, condition)) for row in config["spec"] for condition in conditions(row) for corner in corners}
    if unknown := sorted(set(values) - expected):
        raise ResultsError(f"the results hold values that the configuration does not ask for, such as {unknown[0]}")
    return lines, misses, failed, netlists


# WRITING

def list_table(header, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text


def corner_words(corner):
    passives = corner.get("res", "typ")
    if corner.get("cap", "typ") != passives:
        passives = f"{passives} rhigh, {corner.get('cap', 'typ')} cap_cmim"
    else:
        passives = f"{passives} rhigh and cap_cmim"
    return f"{corner['process']} MOS, {passives}, {corner['vdd']:g} V, {corner['temp']:g} C"


def netlist_words(netlists, drawn):
    # signoff labels a run schematic while any of its cells is one, the kit's standard cells included,
    # and configured where every cell comes from the configuration, so the drawn cells come from it
    if netlists - {"schematic", "configured"}:
        return f"The figures were simulated from these netlists: {', '.join(sorted(netlists))}."
    if not drawn:
        return "Every figure was simulated from the SPICE schematics, and none from an extracted layout."
    return (f"The drawn cells ({', '.join(drawn)}) were simulated from their extracted layouts, "
            "and every other cell from its SPICE netlist.")


def paragraph(words):
    return textwrap.wrap(words, width=100) + [""]


def write_note(config_path, run_folder, config, name, verdict, dated, lines, misses, failed, netlists):
    corners = config["corner"]
    benches = ", ".join(bench["name"] for bench in config.get("bench", []))
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    text = [f".. Generated by scripts/crossing_table.py from the run of {config_path} in {run_folder}, output dated {dated}.", ""]
    text += ["Corner crossings", "================", ""]
    text += paragraph(
        "The sign-off corners move process, passives, supply and temperature together. We also ran each "
        "block's shortest testbench once, outside CI, at the crossings that the specification's ranges allow, "
        "and held each figure to the specification's own limit. The comparator and DAC have no limit in the "
        "specification, so their rows hold each figure at the value that the testbench prints for a right decision."
    )
    text += paragraph(f"The configuration is {config_path} ({name}), and its testbenches are {benches}. "
                      + (netlist_words(netlists, drawn) if netlists else "No figure was measured."))
    text += ["The crossings are:", ""]
    text += [f"- {corner['name']}: {corner_words(corner)}" for corner in corners]
    text += ["", "Results", "-------", ""]
    if not misses and not failed:
        text += paragraph(f"The run ended in SIGNOFF {verdict}, and every row was met at every crossing.")
    else:
        text += paragraph(
            f"The run ended in SIGNOFF {verdict}. A miss is a value outside its limit. A row whose runs failed "
            "has no value at any crossing, because signoff keeps a row's values only when every run gave one."
        )
    header = ["Figure", "Limit", *(corner["name"] for corner in corners), "Result"]
    text += list_table(header, lines)
    if misses:
        text += ["", "Misses", "------", ""]
        for row, condition, corner, value, off in misses:
            unit = f" {row['unit']}" if row.get("unit") else ""
            place = f"{corner}, {condition_words(condition)}" if condition else corner
            text.append(f"- {row['figure']} at {place}: {number(value)}{unit} against {limit_words(row)}, outside by {off:.3g}{unit}.")
    if failed:
        text += ["", "Failed runs", "-----------", ""]
        text += [f"- {name}: {reason}" for name, reason in failed]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of signoff run --out")
    parser.add_argument("--config", type=Path, default=Path("crossings/cosmo_faraday_crossings.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/corner_crossings.rst"))
    args = parser.parse_args(argv)

    try:
        config = read_config(args.config)
        report_path = args.run / "report.json"
        name, verdict, statuses = read_report(report_path)
        if name != args.config.stem:
            raise ResultsError(f"{report_path} is a run of {name}, not of {args.config.stem}")
        values = read_values(args.run / "spec" / "values.csv")
        lines, misses, failed, netlists = build_lines(config, values, statuses)
    except ResultsError as error:
        print(f"crossing_table: {error}", file=sys.stderr)
        return 1

    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    dated = stamp.strftime("%Y-%m-%d %H:%M UTC")
    args.out.write_text(write_note(args.config, args.run, config, name, verdict, dated, lines, misses, failed, netlists))
    print(f"{args.out}: {len(lines)} figures, {len(misses)} misses, {len(failed)} rows with failed runs, SIGNOFF {verdict}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
