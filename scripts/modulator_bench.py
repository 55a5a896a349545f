#!/usr/bin/env python3
"""Command bench modulator: block decks for the model, the transistor channel, then the model over the same window."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import parameters  # noqa: E402
from bench import BenchError, environment  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "modulator.sp"
MODEL_SEED = 1
# Tight options, the only ones that ran every channel transient (design notes, channel transients).
# The header carries first-order gear, reltol 1e-4 and trtol 1 from the configuration.
MAX_STEP = "5n"


def channel_deck(header, netlist, full_scale_na, input_fs, vdd):
    text = parameters.assemble(DECK.read_text(), header, netlist, parameters.CHANNEL.read_text(), environment("PDK_ROOT"))
    stop = conversion.window_end_s() + conversion.period() / 2
    point = [
        f".param vdd={vdd} full_scale_na={full_scale_na} input_fs={input_fs}",
        f".param stop_time={stop!r} max_step={MAX_STEP}",
    ]
    body = text.rstrip().splitlines()
    if body[-1].strip().lower() != ".end":
        raise BenchError("the channel deck does not close with .end")
    return "\n".join(body[:-1] + point + [".end"]) + "\n"


def run_channel(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(parameters.spiceinit(environment("PDK_ROOT")))
    for name in ("modulator.dat", "modulator_transfer.dat"):
        (folder / name).unlink(missing_ok=True)
    (folder / "modulator.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "modulator.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "modulator.log").write_text(log)
    try:
        parameters.check_log("modulator.sp", done.returncode, log)
    except parameters.ParameterError as error:
        raise BenchError(f"the channel transient failed: {error}") from None
    for name in ("modulator.dat", "modulator_transfer.dat"):
        if not (folder / name).is_file():
            raise BenchError(f"the channel run wrote no {name}")


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
        full_scale_na = float(environment("SIGNOFF_FULL_SCALE_NA"))
        input_fs = float(environment("SIGNOFF_INPUT_FS"))
        vdd = float(environment("SIGNOFF_VDD"))
        full_scale = full_scale_na * 1e-9

        # BLOCK DECKS FIRST
        # A failure here costs seconds instead of a whole channel transient.
        blocks = parameters.measure_parameters(header, netlist, folder / "blocks", full_scale_na)
        step = conversion.period() * (blocks["vd_high"] - blocks["vd_low"]) / blocks["rdac_cint_s"]

        # TRANSISTOR CHANNEL
        run_channel(channel_deck(header.read_text(), netlist.read_text(), full_scale_na, input_fs, vdd), folder / "channel")
        figures = measure.channel_density(folder / "channel" / "modulator.dat", folder / "channel" / "modulator_transfer.dat",
                                          full_scale, vdd, step)
        figures["time_points"] = sum(1 for _ in open(folder / "channel" / "modulator.dat")) - 1

        # MODEL OVER THE SAME WINDOW
        density, _, _ = model.model_density(blocks, folder / "model", input_a=input_fs * full_scale, seed=MODEL_SEED)
        figures["model_density"] = density
        swing = figures["transimpedance_mohm"] * 1e6 * full_scale
        figures["model_error_pct"] = abs(conversion.error_pct(density, figures["density"], swing))
    except (BenchError, parameters.ParameterError, measure.MeasureError, model.ModelError, conversion.WindowError, OSError) as error:
        print(f"modulator_bench.py: {error}", file=sys.stderr)
        return 1

    for name, value in blocks.items():
        print(f"model_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("density and density_error_pct come from the transistor channel, model_density from the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
