import os
import sys
from pathlib import Path

import numpy as np

from subvolt import int1_loop, model, spicerun
from subvolt.figures import print_figures
from subvolt.wrdata import falls

BENCHES = Path(__file__).parents[1] / "benches"
B1 = model.Parameters().b1

# int1_offset: at zero input one clock for the memory term, one period of the ideal loop's four bits,
# over which the drift is read, and one clock more. int1_gain runs the same clocks, then 10% fs, whose
# first clock the step leaves out; only int1_offset runs under the mismatch samples, so it stops there.
# leave out both clocks beside the input step: it comes in the middle of a phase 2, and at ss_cold,
# where int1 still settles there, it moved x1 at that phase's end by 0.4 mv
OFFSET_STAIRCASE = ((0.0, 6),)
GAIN_STAIRCASE = ((0.0, 6), (0.1, 7))
OFFSET_CLOCKS = 4
STEP_INPUT = 0.1

# int1_hold: segments of (input in fs, bits) after the settling clocks, all at zero input, so that no
# input step falls near a hold. v = -1 builds 0.125 fs a clock, to the ideal loop's peak of 0.375 fs in
# three; alternating bits hold the state between 0.375 and 0.25 fs with an ideal sum of zero over the
# hold; six clocks of v = +1 take it to -0.375 fs
HOLD_SEGMENTS = (
    (0.0, (0, 0, 0)),
    (0.0, (1, 0, 1, 0, 1, 0)),
    (0.0, (1, 1, 1, 1, 1, 1)),
    (0.0, (0, 1, 0, 1, 0, 1)),
)
HOLDS = (1, 3)

# the residue is read in the fifth clock of each hold, whose phase 2 before left x1 at the held peak,
# 2 us before b1e falls through vdd
RESIDUE_CLOCK = 4
RESIDUE_LEAD = 2e-6
HOLD_COLUMNS = int1_loop.COLUMNS + ("v(h1p)", "v(h1n)", "v(b1e)")

# a held state nearer zero than this is no state to divide by
MIN_STATE = 0.1


def ideal_bits(u):
    """The ideal loop's bits, 0 or 1, over the inputs u in fs."""
    bits, _, _ = model.run_loop(np.asarray(u, dtype=float), model.Parameters())
    return bits.astype(int)


def offset_drive():
    """Input and bits of int1_offset, the settling clocks first."""
    u = int1_loop.staircase(OFFSET_STAIRCASE)
    return u, ideal_bits(u)


def gain_drive():
    """Input and bits of int1_gain, the settling clocks first: int1_offset's clocks, then the step."""
    u = int1_loop.staircase(GAIN_STAIRCASE)
    return u, ideal_bits(u)


def hold_drive():
    """Input and bits of int1_hold, and the clocks of each hold counted from the first after the settling ones."""
    settle = np.zeros(int1_loop.SETTLING)
    u, bits, spans, start = [settle], [ideal_bits(settle)], [], 0
    for level, pattern in HOLD_SEGMENTS:
        u.append(np.full(len(pattern), level))
        bits.append(np.array(pattern, dtype=int))
        spans.append(range(start, start + len(pattern)))
        start += len(pattern)
    return np.concatenate(u), np.concatenate(bits), [spans[k] for k in HOLDS]


def sources_text(name, u, bits):
    return f"* {name}'s drive, written by python3 -m subvolt.int1_block sources\n" + int1_loop.sources(u, bits)


def write_sources(folder=BENCHES):
    (Path(folder) / "int1_offset_sources.inc").write_text(sources_text("int1_offset", *offset_drive()))
    (Path(folder) / "int1_gain_sources.inc").write_text(sources_text("int1_gain", *gain_drive()))
    u, bits, _ = hold_drive()
    (Path(folder) / "int1_hold_sources.inc").write_text(sources_text("int1_hold", u, bits))


def zero_input_offset(x1, v, b1=B1):
    """Input-referred offset in fs from x1's drift over clocks of zero input whose bits sum to zero: x1 at
    each clock's start and after the last, v each clock's bit."""
    x1, v = np.asarray(x1, dtype=float), np.asarray(v, dtype=float)
    if x1.size != v.size + 1 or v.size < 2 or not np.isfinite(x1).all():
        raise ValueError("the drift needs x1 before two clocks or more and after the last")
    if v.sum() != 0:
        raise ValueError(f"the bits over the drift sum to {v.sum():g}, not zero")
    return float((x1[-1] - x1[0]) / v.size / b1)


def step_gain(x1, u, v, b1=B1):
    """INT1's gain against c_s/c_f: the slope of a straight-line fit of x1's change in each clock against
    b1 (u - v), whose intercept takes the offset and the leak."""
    x1, u, v = (np.asarray(a, dtype=float) for a in (x1, u, v))
    if x1.size != u.size + 1 or u.shape != v.shape or not np.isfinite(x1).all():
        raise ValueError("the step needs x1 before each clock and after the last")
    drive = b1 * (u - v)
    if u.size < 4 or np.ptp(drive) < b1:
        raise ValueError("the step needs four clocks or more with bits of both signs")
    slope, _ = np.polyfit(drive, np.diff(x1), 1)
    return float(slope)


def hold_figures_of(first, second):
    """Share of the state lost a clock, from two holds of opposite sign, each (x1, v): x1 at each clock's
    start and after the last, v the bits, which sum to zero. A clock moves x1 by -leak x1 + drift, so the
    mean drift of each hold is -leak times its mean state plus the offset's drift, which the difference
    of the two cancels. Also each hold's mean state."""
    drifts, states = [], []
    for x1, v in (first, second):
        x1, v = np.asarray(x1, dtype=float), np.asarray(v, dtype=float)
        if x1.size != v.size + 1 or v.size < 2 or not np.isfinite(x1).all():
            raise ValueError("a hold needs x1 before two clocks or more and after the last")
        if v.sum() != 0:
            raise ValueError(f"a hold's bits sum to {v.sum():g}, not zero")
        drifts.append((x1[-1] - x1[0]) / v.size)
        states.append(float(np.mean(x1[:-1])))
    if not (states[0] * states[1] < 0 and min(abs(states[0]), abs(states[1])) >= MIN_STATE):
        raise ValueError(f"the held states {states[0]:.4g} and {states[1]:.4g} fs are not of opposite sign "
                         f"and {MIN_STATE} fs or more")
    leak = -(drifts[0] - drifts[1]) / (states[0] - states[1])
    return float(leak), states


def residue_share(h_first, h_second, x1_first, x1_second):
    """A1's input after its reset, differenced between two held states of opposite sign, against the
    difference of those states: the two signs cancel A1's offset."""
    if not (x1_first * x1_second < 0 and min(abs(x1_first), abs(x1_second)) >= MIN_STATE):
        raise ValueError(f"the states {x1_first:.4g} and {x1_second:.4g} fs are not of opposite sign "
                         f"and {MIN_STATE} fs or more")
    return float((h_first - h_second) / (x1_first - x1_second))


def before_b1e_falls(wave, start, end, lead=RESIDUE_LEAD):
    """A1's differential input and vdd, read lead before b1e falls through vdd, once, between start and end."""
    time, b1e, vdd = wave["time"], wave["v(b1e)"], wave["v(vdd)"]
    down = falls(time, b1e, vdd, 1.5 * vdd)
    down = down[(down > start) & (down < end)]
    if down.size != 1:
        raise int1_loop.BenchError(f"b1e falls {down.size} times in the clock from {start * 1e3:.4f} ms, not once")
    at = down[0] - lead
    supply = np.interp(at, time, vdd)
    if np.interp(at, time, b1e) < 1.5 * supply:
        raise int1_loop.BenchError(f"b1e is below 1.5 vdd {lead * 1e6:g} us before it falls at {down[0] * 1e3:.4f} ms")
    return float(np.interp(at, time, wave["v(h1p)"]) - np.interp(at, time, wave["v(h1n)"])), float(supply)


def run_seconds(folder):
    """ngspice's analysis time of the deck's run, from the run.log that signoff leaves beside the waveform."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise int1_loop.BenchError(f"{log} was not written")
    return spicerun.analysis_seconds(log.read_text(errors="replace"))


def sampled(path, u, bits, columns=int1_loop.COLUMNS):
    """The clocks after the settling ones, checked against the drive that the deck was given."""
    wave = int1_loop.read_waveform(path, columns)
    samples = int1_loop.sample_clocks(wave, u.size - int1_loop.SETTLING)
    int1_loop.check_drive(samples, u, bits)
    return wave, samples


def offset_figures(path):
    u, bits = offset_drive()
    _, s = sampled(path, u, bits)
    x1, u, v = s["x1"], s["u"], s["v"]
    zero = np.flatnonzero(np.abs(u) < int1_loop.INPUT_TOLERANCE)[-OFFSET_CLOCKS - 1:-1]
    return {
        "vos_pct": 100 * zero_input_offset(x1[zero[0]:zero[-1] + 2], v[zero]),
        "x1_peak_pct": 100 * float(np.max(np.abs(x1))),
        "cpu_s": run_seconds(Path(path).parent),
    }


def gain_figures(path):
    u, bits = gain_drive()
    _, s = sampled(path, u, bits)
    x1, u, v = s["x1"], s["u"], s["v"]
    step = np.flatnonzero(np.abs(u - STEP_INPUT) < int1_loop.INPUT_TOLERANCE)[1:]
    return {
        "step_err_pct": 100 * (step_gain(x1[step[0]:step[-1] + 2], u[step], v[step]) - 1),
        "x1_peak_pct": 100 * float(np.max(np.abs(x1))),
        "cpu_s": run_seconds(Path(path).parent),
    }


def hold_figures(path):
    u, bits, holds = hold_drive()
    wave, s = sampled(path, u, bits, HOLD_COLUMNS)
    x1, v, time = s["x1"], s["v"], s["time"]
    leak, states = hold_figures_of(*[(x1[h.start:h.stop + 1], v[h.start:h.stop]) for h in holds])
    residue = []
    for h in holds:
        k = h.start + RESIDUE_CLOCK
        reading, supply = before_b1e_falls(wave, time[k], time[k + 1])
        residue.append((reading / supply, x1[k]))
    (h_first, x_first), (h_second, x_second) = residue
    return {
        "leak_pct": 100 * leak,
        "state_pct": 100 * max(states),
        "state_neg_pct": 100 * min(states),
        "x1_peak_pct": 100 * float(np.max(np.abs(x1))),
        "residue_pct": 100 * residue_share(h_first, h_second, x_first, x_second),
        "cpu_s": run_seconds(Path(path).parent),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["sources"]:
        write_sources()
        return 0
    computes = {"offset": offset_figures, "gain": gain_figures, "hold": hold_figures}
    if len(argv) not in (1, 2) or argv[0] not in computes:
        print("usage: python3 -m subvolt.int1_block sources|offset|gain|hold [waveform]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / f"int1_{argv[0]}.txt"
    compute = computes[argv[0]]
    return print_figures(lambda: compute(path), (OSError, ValueError, spicerun.SpiceError))


if __name__ == "__main__":
    sys.exit(main())
