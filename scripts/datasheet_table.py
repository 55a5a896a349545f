#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

# parameter, condition, rows, a word that every 'where' must hold, source. A figure measured at the
# typical corner alone goes in the typical column, and the decimator's slacks, which are each the
# worst over the slow and fast Liberty corners, go in the minimum column.
WORST_OF_BOTH = {"setup_slack", "hold_slack"}
CHARACTERISTICS = [
    ("Transimpedance against nominal", "3 nA range (100 MOhm)", ["transimpedance"], "full_scale_na=3", "extracted preamp"),
    ("Transimpedance against nominal", "30 nA range (10 MOhm)", ["transimpedance"], "full_scale_na=30", "extracted preamp"),
    ("-3 dB bandwidth, 10 pF source", "3 nA range", ["bandwidth"], "full_scale_na=3", "extracted preamp"),
    ("-3 dB bandwidth, 10 pF source", "30 nA range", ["bandwidth"], "full_scale_na=30", "extracted preamp"),
    ("Preamp loop phase margin", "3 nA range", ["phase_margin"], "full_scale_na=3", "extracted preamp"),
    ("Preamp loop phase margin", "30 nA range", ["phase_margin"], "full_scale_na=30", "extracted preamp"),
    ("DC end-point nonlinearity", "3 nA range", ["nonlinearity"], "full_scale_na=3", "extracted preamp"),
    ("DC end-point nonlinearity", "30 nA range", ["nonlinearity"], "full_scale_na=30", "extracted preamp"),
    ("Input offset, 3 sigma of 40 samples", "1.08 V, -40 C and 105 C", ["offset"], "", "extracted preamp and integrator"),
    ("Input noise, 10 Hz to 1 kHz", "3 nA range (.noise estimate)", ["noise"], "", "extracted preamp and integrator"),
    ("Supply current", "converting, 1.2 V", ["supply_current"], "", "channel, extracted blocks"),
    ("Input offset with az = 1, mean and 3 sigma of 40 samples", "1.08 V, -40 C and 105 C", ["offset_az"], "", "extracted blocks"),
    ("Input noise with az = 1, 10 Hz to 1 kHz", "3 nA range (estimate, An folded)", ["noise_az"], "", "extracted preamp and integrator, An's schematic"),
    ("Supply current with az = 1", "bias, preamp, nulling, integrator, 1.2 V", ["supply_az"], "", "extracted blocks"),
    ("Switch charge into sense per az period", "leakage included", ["switch_charge"], "", "extracted blocks"),
    ("Integrator amplifier offset, sigma of 40 samples", "A2 alone", ["integrator_amplifier_matching"], "", "schematic"),
    ("Integrator loop phase margin", "", ["integrator_phase_margin"], "", "extracted integrator"),
    ("Reference start-up", "supply ramps of 1 us and 1 ms", ["bias_startup"], "", "extracted bias"),
    ("Comparator decision", "+1 mV and -1 mV, 1 when both right", ["decision_1mv"], "", "extracted comparator"),
    ("DAC on-resistance against Rdac", "worst of both levels", ["on_resistance"], "", "extracted DAC"),
    ("SNDR, -1 dBFS 200 Hz sine", "3 nA range, 1 kHz band", ["sndr", "sndr_stretch"], "", "model"),
    ("Ones density error", "-0.6 to +0.6 of full scale, both ranges", ["conversion_typical", "conversion"], "", "channel, extracted blocks"),
    ("Ones density error at full scale", "3 nA range, +/-1 of full scale", ["conversion_full_scale"], "", "channel, extracted blocks"),
    ("Model density against transistors", "five inputs, both ranges", ["model_agreement"], "", "model and channel"),
    ("Power-up time to 1% of full scale", "3 nA range", ["preamp_power_up"], "full_scale_na=3", "extracted preamp"),
    ("Power-up time to 1% of full scale", "30 nA range", ["preamp_power_up"], "full_scale_na=30", "extracted preamp"),
    ("Overload recovery to 1% of full scale", "3 nA range", ["preamp_overload_recovery"], "full_scale_na=3", "extracted preamp"),
    ("Overload recovery to 1% of full scale", "30 nA range", ["preamp_overload_recovery"], "full_scale_na=30", "extracted preamp"),
    ("Auto-zero sequencer bench, failed checks", "phases against a reference, every falling edge", ["sequencer_bench"], "", "RTL in Icarus"),
    ("Digital top setup slack", "slow and fast Liberty, 5% derate", ["setup_slack"], "", "routed digital top"),
    ("Digital top hold slack", "slow and fast Liberty, 5% derate", ["hold_slack"], "", "routed digital top"),
    ("Digital top core area", "", ["decimator_area"], "", "routed digital top"),
]


class TableError(Exception):
    pass


def read_values(paths):
    values = []
    for path in paths:
        try:
            with open(path, newline="") as stream:
                rows = list(csv.DictReader(stream))
        except OSError as error:
            raise TableError(f"cannot read {path}: {error.strerror}") from None
        for row in rows:
            try:
                values.append((row["row"], row["where"], float(row["value"]), row["unit"]))
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path} has a line that is not row, where, value, unit: {row}") from None
    return values


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def summary(values, rows, condition):
    """(least, typical text, greatest, unit, corners) over every value of the rows whose 'where' holds
    condition."""
    chosen = [(where, value, unit) for row, where, value, unit in values
              if row in rows and (not condition or condition in where.split())]
    if not chosen:
        return None
    units = {unit for _, _, unit in chosen}
    if len(units) != 1:
        raise TableError(f"rows {', '.join(rows)} mix the units {', '.join(sorted(units))}")
    numbers = [value for _, value, _ in chosen]
    typical = [value for where, value, _ in chosen if where.split()[0] == "typical"]
    if not typical:
        typical_text = ""
    elif min(typical) == max(typical):
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    return min(numbers), typical_text, max(numbers), units.pop(), {where.split()[0] for where, _, _ in chosen}


def table(values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Condition",
        "     - Min",
        "     - Typ",
        "     - Max",
        "     - Unit",
        "     - Source",
    ]
    missing = []
    for parameter, condition, rows, where, source in CHARACTERISTICS:
        found = summary(values, rows, where)
        if found is None:
            missing.append(f"{parameter} ({condition})")
            continue
        least, typical, greatest, unit, corners = found
        if set(rows) & WORST_OF_BOTH:
            cells = [parameter, condition, number(least), "", "", unit, source]
        elif corners == {"typical"}:
            cells = [parameter, condition, "", typical, "", unit, source]
        else:
            cells = [parameter, condition, number(least), typical, number(greatest), unit, source]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return "\n".join(lines) + "\n", missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Electrical characteristics table from signoff's values.csv")
    parser.add_argument("values", nargs="+", help="spec/values.csv of each signoff run")
    parser.add_argument("--run", required=True, help="the run that made the values, as the table's caption names it")
    parser.add_argument("--out", default="doc/characteristics.rst")
    arguments = parser.parse_args(argv)
    try:
        text, missing = table(read_values(arguments.values))
    except TableError as error:
        print(f"datasheet_table.py: {error}", file=sys.stderr)
        return 1
    if missing:
        print("datasheet_table.py: no values for " + "; ".join(missing), file=sys.stderr)
        return 1
    heading = (f".. Generated by scripts/datasheet_table.py from the values of {arguments.run}. Do not edit.\n\n"
               f"The figures come from {arguments.run}. Minimum and maximum are taken over every corner and\n"
               f"point of that run, and the typical column holds the typical corner's values. A figure that\n"
               f"the run measures at the typical corner alone has only that column.\n\n")
    Path(arguments.out).write_text(heading + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
