#!/usr/bin/env python3
"""Command bench model_az: the model's block decks and the offset_az deck at the corner, then the model's converted zero with az = 0 and az = 1."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import autozero  # noqa: E402
import conversion  # noqa: E402
import model  # noqa: E402
import parameters  # noqa: E402
from bench import BenchError, environment  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset_az.sp"
FULL_SCALE_NA = 3
MODEL_SEED = 1

# OFFSET READING
# The same reading as the offset_az row's post script.
FRAME_START_S = 2e-6
PERIOD_S = 64e-6
PERIODS = 4
CINT_F = 2.0e-12
GAIN = 34.0
TOLERANCE_PA = 3.0


def run_offset(header, netlist, folder):
    text = parameters.assemble(DECK.read_text(), header, netlist, parameters.CHANNEL.read_text(), environment("PDK_ROOT"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(parameters.spiceinit(environment("PDK_ROOT")))
    parameters.run_deck("offset_az.sp", text, folder, ["offset_az.dat"])
    figures = autozero.input_offset(folder / "offset_az.dat", FRAME_START_S, PERIOD_S, PERIODS, CINT_F, GAIN, TOLERANCE_PA)
    return figures["input_pa"] * 1e-12


def converted_zero_pa(blocks, density):
    return (density - 0.5) * conversion.SPAN / blocks["z_ohm"] * 1e12


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))

        # The configuration's rows carry no range here, so the header gets the 3 nA one.
        ranged = folder / "header_range.spice"
        ranged.write_text(header.read_text() + f".param full_scale_na={FULL_SCALE_NA}\n")
        blocks = parameters.measure_parameters(ranged, netlist, folder / "blocks", FULL_SCALE_NA)
        offset_a = run_offset(ranged.read_text(), netlist.read_text(), folder / "offset")
        rest = model.az_rest_level(blocks, offset_a)

        plain, _, _ = model.model_density(blocks, folder / "model", input_a=0.0, seed=MODEL_SEED)
        nulled, _, _ = model.model_density(blocks, folder / "model", input_a=0.0, seed=MODEL_SEED, vp_rest_az=rest)
    except (BenchError, parameters.ParameterError, MeasureError, model.ModelError, conversion.WindowError, OSError) as error:
        print(f"model_az_bench.py: {error}", file=sys.stderr)
        return 1

    print(f"offset_az_pa = {offset_a * 1e12:.6g}")
    print(f"model_vp_rest = {blocks['vp_rest']:.6g}")
    print(f"model_vp_rest_az = {rest:.6g}")
    print(f"model_zero_pa = {converted_zero_pa(blocks, plain):.6g}")
    print(f"model_zero_az_pa = {converted_zero_pa(blocks, nulled):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
