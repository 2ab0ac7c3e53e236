import os
import sys
from pathlib import Path

import numpy as np

from subvolt.bitstream import decide_bits, peak
from subvolt.figures import print_figures
from subvolt.wrdata import falls, load_pairs

STARTUP_CLOCKS = 8
MIN_CLOCKS = 32
BURSTS = 3

# what a burst can read by itself
# x1 += a1 (u - v) each clock, so over N clocks sum(u - v) = (x1_end - x1_start)/a1 and the burst's
# 2d - 1 differs from its input by |x1_end - x1_start|/(a1 N) at most. With x1 within 0.39 FS either
# side and a1 = 1/8 that is 6.24/N FS, 11.1% FS for 56 clocks; two bursts may differ by twice that
# with no fault, and only a larger difference shows one
A1 = 1 / 8
X1_RANGE = 0.78


def burst_bound_pct(clocks):
    """Largest difference, in % FS, between a burst's ones density and its input on an ideal bounded loop."""
    return 100 * X1_RANGE / (A1 * clocks)


def rises(time, signal, level):
    return falls(time, -signal, -np.asarray(level))


def read_waveform(path):
    """Columns time, clk, en, bs, vdd, differential input and vdda, as wrdata writes them (a time column before each)."""
    return load_pairs(path, ("clk", "en", "bs", "vdd", "vin", "vdda"), FileNotFoundError, ValueError)


def at(time, signal, instants):
    return np.interp(instants, time, signal)


def burst_clocks(time, clk, en, vdd):
    """Falling clk edges of each burst, from the first clk rise after en rises to en's fall or the end."""
    half = vdd / 2
    on, off = rises(time, en, half), falls(time, en, half)
    clk_up, clk_down = rises(time, clk, half), falls(time, clk, half)
    bursts = []
    for start in on:
        later_off = off[off > start]
        stop = later_off[0] if later_off.size else time[-1]
        first_up = clk_up[clk_up > start]
        if not first_up.size:
            bursts.append((start, stop, np.empty(0)))
            continue
        bursts.append((start, stop, clk_down[(clk_down > first_up[0]) & (clk_down < stop)]))
    return bursts


def cycle_figures(path, bursts_expected=BURSTS):
    time, w = read_waveform(path)
    vdd = w["vdd"]
    bursts = burst_clocks(time, w["clk"], w["en"], vdd)
    if len(bursts) < bursts_expected:
        raise ValueError(f"en rises {len(bursts)} times, not {bursts_expected}")

    figures = {}
    values, inputs, counts = [], [], []
    for number, (start, stop, edges) in enumerate(bursts, 1):
        if edges.size < STARTUP_CLOCKS + MIN_CLOCKS:
            raise ValueError(f"burst {number} has {edges.size} clocks, fewer than {STARTUP_CLOCKS + MIN_CLOCKS}")
        counted = edges[STARTUP_CLOCKS:]
        bits = decide_bits(at(time, w["bs"], counted), at(time, vdd, counted))
        density = float(bits.mean())
        figures[f"density{number}"] = density
        values.append((2 * density - 1) * 100)
        inputs.append(float(np.mean(at(time, w["vin"], counted) / at(time, vdd, counted)) * 100))
        counts.append(counted.size)

    figures["in_pct"] = float(np.mean(inputs))
    figures["cycle_diff_pct"] = peak(np.array(values[1:]) - values[0])
    figures["bursts"] = len(bursts)
    figures["bursts_converted"] = int(sum(
        abs(value - level) <= burst_bound_pct(count) for value, level, count in zip(values, inputs, counts)))
    figures["burst_bound_pct"] = burst_bound_pct(min(counts))

    # the decimator samples bs at every falling clk edge, powered down too
    edges = falls(time, w["clk"], vdd / 2)
    down = edges[at(time, w["en"], edges) < at(time, vdd, edges) / 2]
    figures["bs_high_off"] = int(np.sum(at(time, w["bs"], down) > 0.2 * at(time, vdd, down)))

    # vdda at the end of each power-down, and its return after each enable
    lows, ready = [], []
    for (start, _, _), (_, stop, _) in zip(bursts[1:], bursts[:-1]):
        between = (time >= stop) & (time <= start)
        lows.append(w["vdda"][between].min())
    for start, _, _ in bursts:
        level = 0.9 * vdd
        if at(time, w["vdda"], start) >= at(time, level, start):
            ready.append(0.0)
            continue
        up = rises(time, w["vdda"], level)
        up = up[up > start]
        if not up.size:
            raise ValueError(f"vdda never reaches 90% of vdd after the enable at {start * 1e3:.4f} ms")
        ready.append(up[0] - start)
    if lows:
        figures["vdda_off_mv"] = float(max(lows) * 1e3)
    figures["vdda_ready_us"] = float(max(ready) * 1e6)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m subvolt.cycle [waveform]", file=sys.stderr)
        return 2
    path = argv[0] if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "cycle.txt"
    return print_figures(lambda: cycle_figures(path), (OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
