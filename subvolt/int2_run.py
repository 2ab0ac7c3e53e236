import sys
from pathlib import Path

import numpy as np

from subvolt import spicerun
from subvolt.model import Parameters, fit_int2, run_loop
from subvolt.wrdata import falls, load_pairs

TCLK = 1 / 1024
DECK = Path(__file__).resolve().parents[1] / "benches" / "model_int2.sp"

# the order takes x2 to about 0.3 FS of either sign and x1 to 0.39 FS, as the loop's dc inputs do
STAIRCASE_PCT = (0, 25, -70, -25, -50, 70, 50)
CLOCKS_PER_LEVEL = 8
STARTUP_CLOCKS = 2
OFFSET_CLOCKS = 8
SEEDS = (1, 2, 3, 4)

# source timing: each bit from the middle of the phase 2 before its clock, x1 once phase 2 has begun
# and back to a2's trip point once int2 has let go of it, each after its clk edge
BIT_EARLY = 250e-6
X1_RISE_DELAY = 10e-6
X1_FALL_DELAY = 50e-6

# readings: x2 as clk falls through 0.9 vdd, the first edge that ends phase 1 (tens of ns later the
# phases' edges kick x2 by about 1e-4 FS at tt), and x1 as b2e falls through 1.5 vdd, where int2's
# right plates let go of it
CLK_LEVEL = 0.9
B2E_LEVEL = 1.5
X1_TOLERANCE = 0.005
DAC_LEVEL = 0.9


def clock_rise(n):
    return TCLK / 2 + n * TCLK


def clock_fall(n):
    return (n + 1) * TCLK


def ideal_loop(u):
    """Bits (+1/-1) of each clock and x1 after each clock's phase 2, in FS, from the ideal loop."""
    u = np.asarray(u, dtype=float)
    bits, x1, _ = run_loop(np.append(u, 0.0), Parameters())
    return 2.0 * bits[:-1] - 1.0, x1[1:]


def staircase():
    levels = np.repeat(np.asarray(STAIRCASE_PCT, dtype=float) / 100, CLOCKS_PER_LEVEL)
    return np.concatenate([np.zeros(STARTUP_CLOCKS), levels])


def loop_sources(v, x1):
    """The include that drives x1 (node x1d, volts differential) and the bits of the ideal loop (bitp, bitn),
    each bit from the middle of the phase 2 before its clock."""
    x1_points = ["0 0"]
    bitp_points = ["0 0"]
    bitn_points = ["0 {vdd}"]
    level = 0
    for n, (bit, state) in enumerate(zip(v, x1)):
        start = clock_rise(n) - BIT_EARLY
        new = int(bit > 0)
        bitp_points += [f"{start:.9g} {{{level}*vdd}}", f"{start + 100e-9:.9g} {{{new}*vdd}}"]
        bitn_points += [f"{start:.9g} {{{1 - level}*vdd}}", f"{start + 100e-9:.9g} {{{1 - new}*vdd}}"]
        level = new
        rise = clock_fall(n) + X1_RISE_DELAY
        fall = clock_rise(n + 1) + X1_FALL_DELAY
        x1_points += [f"{rise:.9g} 0", f"{rise + 1e-6:.9g} {{{state:.7f}*vdd}}",
                      f"{fall:.9g} {{{state:.7f}*vdd}}", f"{fall + 1e-6:.9g} 0"]
    stop = clock_fall(len(v) - 1) + 60e-6
    return "\n".join([pwl("vx1", "x1d 0", x1_points), pwl("vbitp", "bitp 0", bitp_points),
                      pwl("vbitn", "bitn 0", bitn_points), f".param tstop={stop:.9g}", ""])


def pwl(name, nodes, points):
    """A pwl source, four points a line."""
    lines = [f"{name} {nodes} pwl("] + ["+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "\n".join(lines + ["+ )"])


def read_run(path):
    """Columns clk, b2e, x2, x1, dac and vdd of a wrdata file, each against its own time column."""
    return load_pairs(path, ("clk", "b2e", "x2", "x1", "dac", "vdd"), spicerun.SpiceError, spicerun.SpiceError)


def instants(crossings, edges, window):
    """For each clk edge, the first crossing from 10 us before it to window after it; a missing one fails."""
    found = []
    for edge in edges:
        inside = crossings[(crossings >= edge - 10e-6) & (crossings < edge + window)]
        if inside.size == 0:
            raise spicerun.SpiceError(f"no gate edge within {window * 1e6:.0f} us of the clk edge at {edge * 1e3:.4f} ms")
        found.append(inside[0])
    return np.array(found)


def clock_readings(time, columns, clocks):
    """Per clock: x2 and the dac at the end of phase 1, x1 at the end of phase 2 (as int2 samples it), vdd.

    x2, x1 and the dac come in FS of the supply at that instant; the last clock's x1 reading lies after the
    run and is nan.
    """
    vdd = columns["vdd"]
    clk_falls = falls(time, columns["clk"], CLK_LEVEL * vdd)
    b2e_falls = falls(time, columns["b2e"], B2E_LEVEL * vdd)
    end1 = instants(clk_falls, [clock_fall(n) for n in range(clocks)], TCLK / 4)
    end2 = instants(b2e_falls, [clock_rise(n + 1) for n in range(clocks - 1)], TCLK / 4)
    supply = np.interp(end1, time, vdd)
    x2 = np.interp(end1, time, columns["x2"]) / supply
    dac = np.interp(end1, time, columns["dac"]) / supply
    x1 = np.append(np.interp(end2, time, columns["x1"]) / np.interp(end2, time, vdd), np.nan)
    return {"x2": x2, "x1": x1, "dac": dac, "vdd": supply, "end1": end1, "end2": end2}


def checked_bits(dac, v):
    """The bits that the dac showed; a level short of the rails or a bit other than the driven one fails."""
    if np.any(np.abs(dac) < DAC_LEVEL):
        raise spicerun.SpiceError(f"the dac sat within {DAC_LEVEL:g} vdd of its middle at the end of a phase 1")
    shown = np.sign(dac)
    if np.any(shown != v):
        raise spicerun.SpiceError(f"the dac showed another bit than the ideal loop's at clock {np.argmax(shown != v)}")
    return shown


def check_x1(x1, wanted):
    """The x1 that int2 sampled against the ideal loop's, in FS; more than X1_TOLERANCE apart fails."""
    apart = np.abs(x1 - wanted)
    if np.any(apart > X1_TOLERANCE):
        raise spicerun.SpiceError(f"x1 at clock {np.argmax(apart)} sat {apart.max():.4f} FS off the ideal loop's")


def fit_window(readings, v, first):
    """The arrays that fit_int2 takes, from clock first on: x2 one sample longer, x1 from the phase 2 before."""
    x2 = readings["x2"][first - 1:]
    x1 = readings["x1"][first - 1:-1]
    return x2, x1, v[first:]


def offset_with(x2, x1, v, fit):
    """int2_offset per clock with c1, a2 and leak held at fit's values."""
    change = np.diff(x2)
    return float(np.mean(change - (fit["c1"] * x1 - fit["a2"] * v - fit["int2_leak"] * x2[:-1])))


def simulate(folder, u, header, netlist):
    """Run the deck on the ideal loop's bits and x1 for input u; readings per clock, the bits and ngspice's
    analysis time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    v, x1 = ideal_loop(u)
    (folder / "loop.inc").write_text(loop_sources(v, x1))
    log = spicerun.run(folder, "model_int2", DECK.read_text(), header, netlist)
    time, columns = read_run(folder / "int2.txt")
    readings = clock_readings(time, columns, len(v))
    checked_bits(readings["dac"], v)
    check_x1(readings["x1"][:-1], x1[:-1])
    return readings, v, spicerun.analysis_seconds(log)


def characterise(folder, header=None, netlist=None):
    """INT2's coefficients fitted from a run in loop conditions, and A3's offset under mismatch."""
    folder = Path(folder)
    header = Path(header or spicerun.environment_file("header"))
    netlist = Path(netlist or spicerun.environment_file("netlist"))

    readings, v, seconds = simulate(folder / "nominal", staircase(), header, netlist)
    fit = fit_int2(*fit_window(readings, v, STARTUP_CLOCKS))
    figures = {name: fit[name] for name in ("c1", "a2", "int2_leak", "int2_offset", "int2_fit_rms")}
    figures["int2_x2_peak_fs"] = float(np.max(np.abs(readings["x2"][STARTUP_CLOCKS:])))
    figures["int2_x1_peak_fs"] = float(np.nanmax(np.abs(readings["x1"])))
    cpu = {"int2_cpu_s": seconds}

    text = header.read_text()
    for seed in SEEDS:
        (folder / f"seed{seed}").mkdir(parents=True, exist_ok=True)
        (folder / f"seed{seed}" / "header.spice").write_text(spicerun.mismatch_header(text, seed))
    drifts = spicerun.each(lambda seed: simulate(folder / f"seed{seed}", np.zeros(STARTUP_CLOCKS + OFFSET_CLOCKS),
                                                 folder / f"seed{seed}" / "header.spice", netlist), SEEDS)
    offsets = []
    for seed, (drift, bits, seconds) in zip(SEEDS, drifts):
        cpu[f"int2_cpu_seed{seed}_s"] = seconds
        offsets.append(offset_with(*fit_window(drift, bits, STARTUP_CLOCKS), fit))
        figures[f"int2_offset_seed{seed}"] = offsets[-1]
    figures["int2_offset_samples"] = offsets
    figures.update(cpu)
    figures["int2_cpu_total_s"] = sum(cpu.values())
    return figures


if __name__ == "__main__":
    sys.exit(spicerun.bench_main(characterise))
