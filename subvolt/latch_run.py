import sys
from pathlib import Path

import numpy as np

from subvolt import spicerun
from subvolt.int2_run import instants, pwl
from subvolt.wrdata import falls, load_pairs

TCLK = 1 / 1024
FIRST_RISE = 1e-6
DECK = Path(__file__).resolve().parents[1] / "benches" / "model_latch.sp"

# test levels of x2 in mV, each decided once after a large decision of either sign: a first grid,
# then finer steps inside the interval where each threshold was found
FIRST_LEVELS_MV = np.round(np.arange(-4, 5) * 0.5, 2)
FINER_STEPS_MV = (0.1, 0.025)
LARGE_MV = 25.0
STARTUP_MV = (LARGE_MV, -LARGE_MV)

# x2 moves in phase 1, after the decision, and ramps for 50 us behind a lead of one time constant
CHANGE_DELAY = 60e-6
RAMP = 50e-6
TIME_CONSTANT = 200e6 * 1e-12

# readings: the dac 2 us before each clk edge, the kick-back on x2 as p1e rises through vdd/2
READ_BEFORE = 2e-6
DAC_LEVEL = 0.9


def clock_rise(n):
    return FIRST_RISE + n * TCLK


def schedule(tests):
    """x2 in mV for each decision and the sign of the large decision before it (0 for the large ones), from tests,
    pairs of that sign and a level."""
    x2 = list(STARTUP_MV)
    prior = [0] * len(STARTUP_MV)
    for sign, level in tests:
        x2 += [sign * LARGE_MV, float(level)]
        prior += [0, sign]
    return np.array(x2), np.array(prior)


def level_sources(x2_mv):
    """The include that drives x2d, in volts, for decision k during the phase 2 before it, and the run's length."""
    points = [f"0 {x2_mv[0] * 1e-3:.6g}"]
    for k in range(1, len(x2_mv)):
        old, new = x2_mv[k - 1] * 1e-3, x2_mv[k] * 1e-3
        start = clock_rise(k - 1) + CHANGE_DELAY
        lead = TIME_CONSTANT * (new - old) / RAMP
        points += [f"{start:.9g} {old:.6g}", f"{start + 100e-9:.9g} {old + lead:.6g}",
                   f"{start + RAMP:.9g} {new + lead:.6g}", f"{start + RAMP + 100e-9:.9g} {new:.6g}"]
    return pwl("vx2", "x2d 0", points) + f"\n.param tstop={clock_rise(len(x2_mv)):.9g}\n"


def read_run(path):
    """Columns p1e, x2, the twin's x2, dac, q and vdd of a wrdata file, each against its own time column."""
    return load_pairs(path, ("p1e", "x2", "twin", "dac", "q", "vdd"), spicerun.SpiceError, spicerun.SpiceError)


def decisions(time, columns, clocks):
    """Each clock's decision (+1/-1) from the dac, which must hold it from the end of phase 1 to the end of phase 2,
    with q high for +1."""
    vdd = columns["vdd"]
    late1 = [clock_rise(k) + TCLK / 2 - READ_BEFORE for k in range(clocks)]
    late2 = [clock_rise(k + 1) - READ_BEFORE for k in range(clocks)]
    first = np.interp(late1, time, columns["dac"]) / np.interp(late1, time, vdd)
    second = np.interp(late2, time, columns["dac"]) / np.interp(late2, time, vdd)
    if np.any(np.abs(first) < DAC_LEVEL) or np.any(np.abs(second) < DAC_LEVEL):
        raise spicerun.SpiceError(f"the dac sat within {DAC_LEVEL:g} vdd of its middle after a decision")
    if np.any(np.sign(first) != np.sign(second)):
        raise spicerun.SpiceError(f"decision {np.argmax(np.sign(first) != np.sign(second))} changed within its clock")
    q = np.interp(late1, time, columns["q"]) / np.interp(late1, time, vdd)
    if np.any((q > 0.5) != (first > 0)):
        raise spicerun.SpiceError(f"q and the dac disagree at decision {np.argmax((q > 0.5) != (first > 0))}")
    return np.sign(first)


def kick_at_decisions(time, columns, clocks):
    """x2 less its twin, in V, as p1e rises at each decision."""
    p1e = columns["p1e"]
    rises = falls(time, -p1e, -0.5 * columns["vdd"])
    at = instants(rises, [clock_rise(k) for k in range(clocks)], TCLK / 4)
    return np.interp(at, time, columns["x2"]) - np.interp(at, time, columns["twin"])


def threshold(levels, decided):
    """The level at which the decisions turn from -1 to +1, and the count of decisions off that order.

    With decisions in order this is the midpoint between the highest -1 and the lowest +1; out of order, the
    level below which as many decisions lie as came out -1.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=float)
    if levels.ndim != 1 or levels.shape != decided.shape or levels.size < 2 or not np.isin(decided, (-1, 1)).all():
        raise ValueError("a threshold needs two or more levels, each with a decision of +1 or -1")
    order = np.argsort(levels)
    levels, decided = levels[order], decided[order]
    lows = int(np.sum(decided < 0))
    if lows == 0 or lows == levels.size:
        raise ValueError(f"every level from {levels[0]:g} to {levels[-1]:g} was decided {decided[0]:+g}")
    found = 0.5 * (levels[lows - 1] + levels[lows])
    disorder = int(np.sum(np.where(levels < found, decided > 0, decided < 0)))
    return found, disorder


def offset_and_hysteresis(levels, decided, prior):
    """Offset (the mean of the thresholds after +1 and after -1) and hysteresis (the one after -1 less the one after
    +1, positive when the latch tends to keep its last decision), in the units of levels."""
    levels, decided, prior = (np.asarray(a, dtype=float) for a in (levels, decided, prior))
    after_plus, disorder_plus = threshold(levels[prior > 0], decided[prior > 0])
    after_minus, disorder_minus = threshold(levels[prior < 0], decided[prior < 0])
    return {"offset": 0.5 * (after_plus + after_minus), "hysteresis": after_minus - after_plus,
            "after_plus": after_plus, "after_minus": after_minus, "disorder": disorder_plus + disorder_minus}


def finer_levels(levels, decided, step):
    """Levels step apart strictly inside the interval that holds the threshold of a table of decisions."""
    levels = np.asarray(levels, dtype=float)
    order = np.argsort(levels)
    lows = int(np.sum(np.asarray(decided)[order] < 0))
    if lows == 0 or lows == levels.size:
        raise ValueError(f"every level from {levels.min():g} to {levels.max():g} mV was decided alike")
    low, high = levels[order][lows - 1], levels[order][lows]
    count = int(round((high - low) / step))
    return np.round(low + step * np.arange(1, count), 6)


def simulate(folder, tests, header, netlist):
    """Run the deck over tests; the levels, their decisions and priors, the supply, the kick-back and ngspice's
    analysis time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    x2_mv, prior = schedule(tests)
    (folder / "levels.inc").write_text(level_sources(x2_mv))
    log = spicerun.run(folder, "model_latch", DECK.read_text(), header, netlist)
    time, columns = read_run(folder / "latch.txt")
    decided = decisions(time, columns, x2_mv.size)
    large = prior == 0
    if np.any(decided[large] != np.sign(x2_mv[large])):
        raise spicerun.SpiceError(f"a decision at {LARGE_MV:g} mV came out of the wrong sign")
    kick = kick_at_decisions(time, columns, x2_mv.size)
    seconds = spicerun.analysis_seconds(log)
    return x2_mv[~large], decided[~large], prior[~large], float(np.median(columns["vdd"])), kick, seconds


def characterise(folder, header=None, netlist=None):
    """The latch's offset and hysteresis, in mV and in FS, from decisions after a large one of either sign."""
    folder = Path(folder)
    header = Path(header or spicerun.environment_file("header"))
    netlist = Path(netlist or spicerun.environment_file("netlist"))
    tests = [(sign, level) for level in FIRST_LEVELS_MV for sign in (1, -1)]
    levels, decided, prior = np.zeros(0), np.zeros(0), np.zeros(0)
    kicks, cpu = [], 0.0
    for number in range(len(FINER_STEPS_MV) + 1):
        found = simulate(folder / f"pass{number + 1}", tests, header, netlist)
        levels, decided, prior = (np.append(a, b) for a, b in zip((levels, decided, prior), found[:3]))
        vdd, kick, seconds = found[3:]
        kicks.append(np.max(np.abs(kick)))
        cpu += seconds
        if number < len(FINER_STEPS_MV):
            step = FINER_STEPS_MV[number]
            tests = [(sign, level) for sign in (1, -1)
                     for level in finer_levels(levels[prior == sign], decided[prior == sign], step)]
    found = offset_and_hysteresis(levels, decided, prior)
    return {"latch_offset_mv": found["offset"], "latch_hysteresis_mv": found["hysteresis"],
            "latch_offset": found["offset"] * 1e-3 / vdd, "latch_hysteresis": found["hysteresis"] * 1e-3 / vdd,
            "latch_after_plus_mv": found["after_plus"], "latch_after_minus_mv": found["after_minus"],
            "latch_disorder": found["disorder"], "latch_kick_mv": float(max(kicks)) * 1e3, "latch_cpu_s": cpu}


if __name__ == "__main__":
    sys.exit(spicerun.bench_main(characterise))
