#!/usr/bin/env python3
"""Runs the transistor channel at typical on one DC input and reads the current back from its bitstream."""

import argparse
import re
import subprocess
import sys

from conversion import SPAN

RANGES = (3, 30)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--range-na", type=int, choices=RANGES, default=3)
    parser.add_argument("--input-na", type=float, required=True)
    arguments = parser.parse_args()

    share = arguments.input_na / arguments.range_na
    if abs(share) > 1:
        parser.error("the input lies outside the range")
    command = ["signoff", "sim", arguments.config, "modulator", "--corner", "typical",
               "--at", f"full_scale_na={arguments.range_na}", "--at", f"input_fs={share:g}"]
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="")
    found = re.search(r"\bdensity=([-+0-9.eE]+)", done.stdout)
    ohms = re.search(r"\btransimpedance_mohm=([-+0-9.eE]+)", done.stdout)
    if not found or not ohms:
        print(done.stderr, end="", file=sys.stderr)
        print("run_channel.py: the run printed no density or no transimpedance", file=sys.stderr)
        return 1
    ones = float(found[1])
    modelled = re.search(r"\bmodel_density=([-+0-9.eE]+)", done.stdout)
    # Mid-scale sits at the preamp's rest level, so the read-back current includes the channel's offset.
    reading = (ones - 0.5) * SPAN / (float(ohms[1]) * 1e6)
    print(f"ones density = {ones:.4f}")
    if modelled:
        print(f"model's density over the same window = {float(modelled[1]):.4f}")
    print(f"input read back = {reading * 1e9:.4f} nA (applied {arguments.input_na:g} nA)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
