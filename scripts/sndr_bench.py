#!/usr/bin/env python3
"""Command bench sndr: block decks for the model at the corner, then the model converting a sine."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import model  # noqa: E402
import parameters  # noqa: E402
import spectrum  # noqa: E402
from bench import BenchError, environment  # noqa: E402

FULL_SCALE_NA = 3
LEVEL_DBFS = -1
SIGNAL_HZ = 200
BAND_HZ = 1000
CYCLES = 2 ** 18     # 3.8 Hz bins, 262 of them in the band
SETTLE_CYCLES = 2000  # preamp pole and integrator start-up, left out of the spectrum
SEED = 1


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    except BenchError as error:
        print(f"sndr_bench.py: {error}", file=sys.stderr)
        return 1
    amplitude = FULL_SCALE_NA * 1e-9 * 10 ** (LEVEL_DBFS / 20)
    try:
        # The sndr rows have no range parameter, so the block decks get the 3 nA range here.
        ranged = folder / "header_range.spice"
        ranged.write_text(header.read_text() + f".param full_scale_na={FULL_SCALE_NA}\n")
        blocks = parameters.measure_parameters(ranged, netlist, folder / "blocks", FULL_SCALE_NA)
        record = model.run_model(blocks, folder / "model", falling_edges=SETTLE_CYCLES + CYCLES, seed=SEED,
                                 sine=(amplitude, SIGNAL_HZ))
        bits = record["bit"][SETTLE_CYCLES:]
        sndr = spectrum.sndr_db(bits, conversion.CLOCK_HZ, SIGNAL_HZ, BAND_HZ)
    except (parameters.ParameterError, model.ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"sndr_bench.py: {error}", file=sys.stderr)
        return 1
    if not math.isfinite(sndr):
        print("sndr_bench.py: the SNDR is not finite", file=sys.stderr)
        return 1

    for name, value in blocks.items():
        print(f"model_{name} = {value:.6g}")
    print(f"sndr_db = {sndr:.4g}")
    print("sndr_db comes from the model, whose noise is sized from a .noise estimate of the preamp")
    return 0


if __name__ == "__main__":
    sys.exit(main())
