import os
import sys
from pathlib import Path

import numpy as np

from subvolt import bitstream, model, model_bench, spicerun

POINTS_PCT = (-50, 50)
CLOCKS = 200


def transistor_body(vin_pct):
    """mod_dc's deck at one input, without its title line and end card, which spicerun writes."""
    lines = Path("benches/mod_dc.sp").read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return f".param vin_pct={vin_pct}\n" + "\n".join(body)


def agreement(folder):
    folder = Path(folder)
    header = spicerun.environment_file("header")
    netlist = spicerun.environment_file("netlist")

    # the two transistor points side by side, the block runs beside them
    running = {vin: spicerun.start(folder / f"mod_dc_{vin:+d}", "mod_dc", transistor_body(vin), header, netlist)
               for vin in POINTS_PCT}
    try:
        p, blocks, _, refused = model_bench.block_parameters(folder / "blocks")
        if refused:
            raise ValueError(f"the model has no int1 at this corner: {refused}")
    finally:
        logs = {vin: spicerun.finish(handle) for vin, handle in running.items()}

    figures = {}
    for vin in POINTS_PCT:
        name = f"{'m' if vin < 0 else 'p'}{abs(vin)}"
        transistor = bitstream.dc_figures(folder / f"mod_dc_{vin:+d}" / "bitstream.txt")
        modelled = float(model.dc_word_pct(p, vin, CLOCKS))
        figures[f"transistor_out_{name}_pct"] = transistor["out_pct"]
        figures[f"transistor_in_{name}_pct"] = transistor["in_pct"]
        figures[f"model_out_{name}_pct"] = modelled
        figures[f"diff_{name}_pct"] = modelled - transistor["out_pct"]
        figures[f"transistor_clock_cpu_{name}_s"] = spicerun.analysis_seconds(logs[vin]) / CLOCKS
    figures["diff_pct"] = bitstream.peak(np.array([figures[f"diff_{n}_pct"] for n in ("m50", "p50")]))
    return figures, blocks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures, blocks = agreement(folder)
    except (spicerun.SpiceError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in blocks.items():
        if np.ndim(value) == 0:
            print(f"model_{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
