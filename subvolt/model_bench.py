import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

from subvolt import int1_loop, int2_run, latch_run, model, noise_run, spicerun


def noise_variances(noise, p, temp_c):
    """Input-referred noise per clock, V^2 differential, of each sampled node and amplifier phase.

    The summing node's reset noise is counted although the CDS returns the node to its sampled level in phase 2,
    as the noise budget of the plan counts it; A1's sample in phase 1 comes back as a summing-node error that the
    charge of C_S and C_F carries to x1, so it is referred through (C_S + C_F + its parasitic) / C_S. The charge that
    C_F keeps is referred through b1 = C_S/C_F, which charge conservation sets; the ac gain that the noise run
    prints beside it is a check, and reads low at ss_cold, where INT1's loop is slow.
    """
    c_s = noise["cs_f"]
    return {
        "int1_phase2": noise["x1_v2"] / p.b1**2,
        "a1_phase1": noise["h1_v2"] * (noise["sum2_f"] / c_s) ** 2,
        "summing_node": 2 * model.ktc_variance(temp_c, noise["sum1_f"]) * (noise["sum1_f"] / c_s) ** 2,
    }


def noise_figures(noise, p, temp_c):
    """In-band input-referred noise in uV: each part, and their sum with A3's part shaped by the loop."""
    parts = noise_variances(noise, p, temp_c)
    figures = {f"noise_{name}_uv": model.inband_uv(variance) for name, variance in parts.items()}
    figures["noise_a3_uv"] = model.x2_inband_uv(noise["x2_v2"], p)
    figures["noise_uv"] = float(np.sqrt(sum(value**2 for value in figures.values())))
    return figures, sum(parts.values())


def block_parameters(folder):
    """Nominal model parameters at this corner from the block runs, the block figures to print, the mismatch
    samples, and the reason why INT1's fit is refused, if it is."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    def characterise_int1(path):
        try:
            return int1_loop.characterise(path), None
        except int1_loop.FitRefused as error:
            return {**error.fit, "int1_offset_samples": []}, str(error)

    # each block's runs at once: the bench's time is then its longest block's, not their sum
    runs = {"int1": characterise_int1, "int2": int2_run.characterise, "latch": latch_run.characterise,
            "noise": noise_run.characterise}
    (int1, refused), int2, latch, noise = spicerun.each(lambda name: runs[name](folder / name), list(runs))

    p = model.Parameters(
        int1_gain=int1["int1_gain"], int1_leak=int1["int1_leak"], int1_leak3=int1["int1_leak3"],
        int1_memory=int1["int1_memory"], int1_offset=int1["int1_offset"],
        c1=int2["c1"], a2=int2["a2"], int2_leak=int2["int2_leak"], int2_offset=int2["int2_offset"],
        latch_offset=latch["latch_offset"], latch_hysteresis=latch["latch_hysteresis"])
    noise_parts, variance = noise_figures(noise, p, temp_c)
    p = dataclasses.replace(p, noise_rms=float(np.sqrt(variance)) / vdd)
    blocks = {**int1, **int2, **latch, **noise, **{k: v for k, v in noise_parts.items() if k != "noise_uv"}}
    blocks["noise_uv"] = noise_parts["noise_uv"]
    drawn = [] if refused else samples(p, int1, int2)
    return p, blocks, drawn, refused


def samples(p, int1, int2):
    """The nominal parameters with each fixed-seed mismatch sample's CDS residual and A3 offset."""
    return [dataclasses.replace(p, int1_offset=first, int2_offset=second)
            for first, second in zip(int1["int1_offset_samples"], int2["int2_offset_samples"], strict=True)]


def figures(p, drawn):
    """The model's rows at this corner, the worst over the nominal parameters and the mismatch samples."""
    every = [p, *drawn]
    result = {
        "inl_pct": model.worst([model.inl_pct(each) for each in every], "inl_pct"),
        "sndr_db": model.worst([model.sndr_db(each) for each in every], "sndr_db"),
    }
    for vin in (-50, 0, 50):
        name = f"{'m' if vin < 0 else 'p'}{abs(vin)}" if vin else "0"
        result[f"dc_err_{name}_pct"] = float(model.dc_word_pct(p, vin)) - vin
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        p, blocks, drawn, refused = block_parameters(folder / "blocks")
        results = figures(p, drawn)
    except (spicerun.SpiceError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (folder / "parameters.json").write_text(json.dumps(model.parameters_dict(p), indent=1) + "\n")
    for name, value in blocks.items():
        if np.ndim(value) == 0:
            print(f"{name} = {value:.6g}")
    if refused:
        # the rows that rest on int1's transfer get no value, so they fail; the refused fit's figures are
        # printed under other names for the record
        print(f"int1 refused: {refused}")
        for name, value in results.items():
            print(f"refused_{name} = {value:.6g}")
        return 0
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
