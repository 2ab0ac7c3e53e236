import csv
import sys
from pathlib import Path

import numpy as np

from subvolt import model, spicerun
from subvolt.wrdata import falls

TCLK = 1 / model.FCLK
BENCH = Path(__file__).parents[1] / "benches" / "model_int1.sp"
SOURCES = "int1_loop_sources.inc"
WAVEFORM = "int1_loop.txt"
COLUMNS = ("v(x1p)", "v(x1n)", "v(vinp)", "v(vinn)", "v(dacp)", "v(dacn)", "v(b2e)", "v(vdd)")

# clocks after enable left out of every fit: vdda, vinv, the boosted levels and x1's common mode
# settle, and x1 comes back from the phase 2 at enable, where at ss_cold it ran to -0.88 FS
SETTLING = 4

# input levels in FS and their clocks after the settling ones: the ideal loop's x1 then peaks at
# 0.375 FS, near the 0.39 FS of twelve clocks a level, in a third of the clocks
STAIRCASE = ((0.0, 5), (0.25, 4), (-0.25, 4), (0.5, 4), (-0.5, 4), (0.7, 4), (-0.7, 4))

# mismatch samples at zero input, the staircase's first clocks: one for the memory term, then one
# period of the bits
SEEDS = (1, 2, 3, 4)
OFFSET_STAIRCASE = ((0.0, 5),)

BIT_DELAY = 10e-6
BIT_EDGE = 300e-9
INPUT_EDGE = 1e-6
STOP_AFTER = 20e-6

# a sampled input further than this from the staircase, or a dac level further from +-vdd, is not
# the run that the bench claims
INPUT_TOLERANCE = 0.01
DAC_TOLERANCE = 0.05

# a fit that leaves more than this in FS rms a clock does not describe int1: the leak budget loses
# 0.001 FS a clock at 0.39 FS, and the model would carry errors as large as those it is to judge
FIT_RMS_LIMIT = 1e-3


class BenchError(spicerun.SpiceError):
    pass


def staircase(steps):
    """Input of each clock in FS: the settling clocks at zero, then each (level, clocks) of steps."""
    return np.concatenate([np.zeros(SETTLING)] + [np.full(clocks, float(level)) for level, clocks in steps])


def pwl(name, plus, minus, points):
    """A PWL voltage source line from (time, expression) pairs, four pairs a line."""
    pairs = [f"{time:.9g} {level}" for time, level in points]
    lines = [" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"{name} {plus} {minus} pwl({lines[0]}" + "".join(f"\n+ {line}" for line in lines[1:]) + ")"


def levels_to_points(values, times, edge, expression):
    """PWL points that hold values[0] from zero and move to values[k] over edge from times[k]."""
    points = [(0.0, expression(values[0]))]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            points += [(times[k], expression(values[k - 1])), (times[k] + edge, expression(values[k]))]
    return points


def sources(u, bits):
    """The include of one run: input sources, bit sources in place of the latch, and the stop time."""
    u = np.asarray(u, dtype=float)
    bits = np.asarray(bits).astype(int)

    # the phase 2 that follows enable, before the first phase 1, integrates the dac against the charge
    # that c_s holds from power-up, near zero input: it stands for the ideal loop's first clock, so q
    # starts at the first bit (the latch's preset would leave it low) and clock k's phase 1 comes at
    # (k - 1/2) tclk
    clocks = np.arange(u.size)
    input_times = (clocks - 1) * TCLK + TCLK / 4
    bit_times = (clocks - 0.5) * TCLK + BIT_DELAY

    lines = [
        pwl("vinp", "inp_s", "0", levels_to_points(u, input_times, INPUT_EDGE, lambda x: f"{{vdd/2*{1 + x:.6g}}}")),
        pwl("vinn", "inn_s", "0", levels_to_points(u, input_times, INPUT_EDGE, lambda x: f"{{vdd/2*{1 - x:.6g}}}")),
        pwl("vq", "q_s", "0", levels_to_points(bits, bit_times, BIT_EDGE, lambda b: "{vdd}" if b else "0")),
        pwl("vqb", "qb_s", "0", levels_to_points(bits, bit_times, BIT_EDGE, lambda b: "0" if b else "{vdd}")),
        f".param stop={(u.size - 0.5) * TCLK + STOP_AFTER:.9g}",
    ]
    return "\n".join(lines) + "\n"


def read_waveform(path, columns=COLUMNS):
    """wrdata's table with one time column and the vector names on its first line, as a dict by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time" or sorted(names[1:]) != sorted(columns):
            raise BenchError(f"{path} holds {names}, not time and {', '.join(columns)}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path} is garbled: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise BenchError(f"{path} has {table.shape[1]} columns for {len(names)} names, or non-finite values")
    if np.any(np.diff(table[:, 0]) < 0):
        raise BenchError(f"{path} has time running backwards")
    return {name: table[:, i] for i, name in enumerate(names)}


def sample_clocks(wave, clocks):
    """The last clocks of a run in FS, from the falls of b2e, where int2 samples x1 and each clock ends:
    x1 at every fall, and of the clock that each fall starts, its input u (set in the middle of the phase
    2 before, and held off c_s since) and its bit v, the dac's level in the phase 2 that the next fall ends.

    The falls are counted back from the last one, which ends the run's last clock: in the phase 2 at
    enable, b2e reaches only about vdd at ss_cold while vdda and the boost are still rising."""
    time = wave["time"]

    # b2e falls through vdd, the middle of its swing, once it has been over 1.5 vdd (the boosted level
    # is 1.6 vdd or more): at ff_hot its fall kinks near vdd, and in one mismatch sample it rose back
    # over vdd for 3 ns
    ends = falls(time, wave["v(b2e)"], wave["v(vdd)"], 1.5 * wave["v(vdd)"])
    if clocks < 2 or ends.size < clocks + 1:
        raise BenchError(f"b2e falls {ends.size} times, and {clocks} clocks need {clocks + 1} falls (two clocks or more)")
    ends = ends[-clocks - 1:]
    period = np.diff(ends)
    if np.any(np.abs(period / np.median(period) - 1) > 0.02):
        raise BenchError("b2e does not fall once a clock")

    def at(name):
        return np.interp(ends, time, wave[name])

    supply = at("v(vdd)")
    x1 = (at("v(x1p)") - at("v(x1n)")) / supply
    u = (at("v(vinp)") - at("v(vinn)"))[:-1] / supply[:-1]
    level = (at("v(dacp)") - at("v(dacn)"))[1:] / supply[1:]
    if np.any(np.abs(np.abs(level) - 1) > DAC_TOLERANCE):
        raise BenchError("the dac is between its levels when int2 samples x1")
    return {"time": ends, "x1": x1, "u": u, "v": np.sign(level)}


def check_drive(samples, u, bits):
    """The clocks that the samples hold, the last of the run, saw the staircase and the bits they were given."""
    count = samples["u"].size
    worst = np.max(np.abs(samples["u"] - u[-count:]))
    if worst > INPUT_TOLERANCE:
        raise BenchError(f"the sampled input is {worst:.4f} FS off its staircase")
    if np.any(samples["v"] != 2 * np.asarray(bits[-count:]) - 1):
        raise BenchError("the dac's levels do not follow the given bits")


def fit_offset(x1, u, v, nominal, b1=model.Parameters().b1):
    """INT1's input-referred offset in FS, with gain, leak and memory held at the nominal fit."""
    x1, u, v = (np.asarray(a, dtype=float) for a in (x1, u, v))
    if x1.size != u.size + 1 or u.size != v.size or u.size < 3:
        raise ValueError("x1 needs one sample more than u and v, and three clocks or more")
    change = np.diff(x1)
    state = x1[1:-1]
    gain = nominal["int1_gain"]
    predicted = (gain * b1 * (u[1:] - v[1:]) - nominal["int1_leak"] * state - nominal["int1_leak3"] * state**3
                 + nominal["int1_memory"] * change[:-1])
    return float(np.mean(change[1:] - predicted) / (gain * b1))


def zero_step_error(x1, u, v, b1=model.Parameters().b1):
    """x1's mean step at zero input, against c_s/c_f times the dac's step, less one, over whole periods of
    the ideal loop's four bits there (1, 0, 0, 1), so that an offset cancels."""
    x1, u, v = (np.asarray(a, dtype=float) for a in (x1, u, v))
    zero = np.flatnonzero(np.abs(u) < INPUT_TOLERANCE)
    zero = zero[:zero.size - zero.size % 4]
    if zero.size < 4:
        raise ValueError("fewer than four clocks at zero input")
    return float(np.mean(np.diff(x1)[zero] * -v[zero]) / b1 - 1)


class FitRefused(BenchError):
    """The per-clock model does not describe the run; the fit goes along for the record."""

    def __init__(self, text, fit):
        super().__init__(text)
        self.fit = fit


def check_fit(fit):
    """The per-clock model describes the run, or no parameter of it is used."""
    if not fit["int1_fit_rms"] <= FIT_RMS_LIMIT:
        raise FitRefused(
            f"the per-clock model leaves {fit['int1_fit_rms']:.3g} FS rms a clock against {FIT_RMS_LIMIT:g}, so its "
            f"gain {fit['int1_gain']:.4g}, leak {fit['int1_leak']:.4g}, leak3 {fit['int1_leak3']:.4g} and memory "
            f"{fit['int1_memory']:.4g} do not describe int1", fit)


def run(folder, name, u, header, netlist):
    """One run of the deck over the staircase u with the ideal loop's bits; its samples after the settling
    clocks (x1 before each clock and after the last) and its CPU seconds."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    bits, ideal, _ = model.run_loop(np.append(u, 0.0), model.Parameters())
    bits = bits[:-1]
    (folder / SOURCES).write_text(sources(u, bits))
    log = spicerun.run(folder, name, BENCH.read_text(), header, netlist)
    samples = sample_clocks(read_waveform(folder / WAVEFORM), len(u) - SETTLING)
    check_drive(samples, u, bits)
    samples["ideal"] = ideal[SETTLING:]
    write_samples(folder / "int1_loop.csv", samples)
    return samples, spicerun.analysis_seconds(log)


def write_samples(path, samples):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["clock", "time_s", "u_fs", "v", "x1_fs", "x1_next_fs", "x1_ideal_fs", "x1_ideal_next_fs"])
        for k in range(samples["u"].size):
            out.writerow([SETTLING + k, f"{samples['time'][k]:.9g}", f"{samples['u'][k]:.6g}",
                          int(samples["v"][k]), f"{samples['x1'][k]:.6g}", f"{samples['x1'][k + 1]:.6g}",
                          f"{samples['ideal'][k]:.6g}", f"{samples['ideal'][k + 1]:.6g}"])


def characterise(folder, header=None, netlist=None):
    """INT1's transfer per clock fitted from a run in loop conditions, and its offset under mismatch."""
    folder = Path(folder)
    header = Path(header or spicerun.environment_file("header"))
    netlist = Path(netlist or spicerun.environment_file("netlist"))

    samples, seconds = run(folder, "nominal", staircase(STAIRCASE), header, netlist)
    x1, u, v = samples["x1"], samples["u"], samples["v"]
    figures = model.fit_int1(x1, u, v)
    check_fit(figures)
    figures["int1_zero_step_err_pct"] = 100 * zero_step_error(x1, u, v)
    figures["int1_x1_peak_fs"] = float(np.max(np.abs(x1)))
    figures["int1_x1_from_ideal_fs"] = float(np.max(np.abs(x1 - samples["ideal"])))

    # the nominal run's offset as the mismatch samples take theirs, over the same first clocks
    window = staircase(OFFSET_STAIRCASE).size - SETTLING
    figures["int1_offset_nominal_pct"] = 100 * fit_offset(x1[:window + 1], u[:window], v[:window], figures)
    cpu = {"int1_cpu_s": seconds}

    text = header.read_text()
    for seed in SEEDS:
        (folder / f"header_seed{seed}.spice").write_text(spicerun.mismatch_header(text, seed))
    drifts = spicerun.each(lambda seed: run(folder, f"seed{seed}", staircase(OFFSET_STAIRCASE),
                                            folder / f"header_seed{seed}.spice", netlist), SEEDS)
    offsets = []
    for seed, (drift, seconds) in zip(SEEDS, drifts):
        cpu[f"int1_cpu_seed{seed}_s"] = seconds
        offsets.append(fit_offset(drift["x1"], drift["u"], drift["v"], figures))
        figures[f"int1_offset_seed{seed}_pct"] = 100 * offsets[-1]
    figures["int1_offset_samples"] = offsets
    figures.update(cpu)
    figures["int1_cpu_total_s"] = sum(cpu.values())
    return figures


if __name__ == "__main__":
    sys.exit(spicerun.bench_main(characterise))
