from collections.abc import Mapping
from dataclasses import dataclass, fields
from numbers import Real

import numpy as np

from subvolt.bitstream import sinc3_words, word_pct

OSR = 64
FCLK = 1024.0


@dataclass
class Parameters:
    """Loop coefficients of the plan and the non-idealities that block runs give, all in units of FS."""

    b1: float = 1 / 8
    c1: float = 0.49
    a2: float = 1 / 8

    # int1: dx1 = int1_gain b1 (u + int1_offset - v) - leak(x1) + int1_memory dx1_prev
    int1_gain: float = 1.0
    int1_leak: float = 0.0
    int1_leak3: float = 0.0
    int1_memory: float = 0.0
    int1_offset: float = 0.0
    int1_clip: float = 0.48

    # int2: dx2 = c1 x1 - a2 v - int2_leak x2 + int2_offset, c1 and a2 as its runs give them
    int2_leak: float = 0.0
    int2_offset: float = 0.0
    int2_clip: float = 0.6

    # latch: v = sign(x2 - latch_offset + latch_hysteresis/2 v_prev)
    latch_offset: float = 0.0
    latch_hysteresis: float = 0.0

    # white noise at the input, one sample a clock, rms
    noise_rms: float = 0.0


def int1(x1, change, u, v, p):
    """First integrator, one clock: the new state and the change that it made."""
    leak = p.int1_leak * x1 + p.int1_leak3 * x1**3
    step = p.int1_gain * p.b1 * (u + p.int1_offset - v) - leak + p.int1_memory * change
    new = np.clip(x1 + step, -p.int1_clip, p.int1_clip)
    return new, new - x1


def int2(x2, x1, v, p):
    """Second integrator, one clock: it samples x1 at the end of phase 2 and takes the bit of the same clock."""
    step = p.c1 * x1 - p.a2 * v - p.int2_leak * x2 + p.int2_offset
    return np.clip(x2 + step, -p.int2_clip, p.int2_clip)


def quantizer(x2, v_prev, p):
    """Single-bit latch, +1 or -1."""
    return np.where(x2 - p.latch_offset + 0.5 * p.latch_hysteresis * v_prev >= 0, 1.0, -1.0)


def run_loop(u, p, seed=1):
    """CIFB loop over input samples u (FS, one row a clock, any trailing shape); bits as 0/1 and both states."""
    u = np.asarray(u, dtype=float)
    rng = np.random.default_rng(seed) if p.noise_rms else None
    shape = u.shape[1:]
    x1 = np.zeros(shape)
    x2 = np.zeros(shape)
    change = np.zeros(shape)
    v = -np.ones(shape)
    bits = np.zeros(u.shape, dtype=np.int8)
    states1 = np.zeros(u.shape)
    states2 = np.zeros(u.shape)
    for n in range(u.shape[0]):
        v = quantizer(x2, v, p)
        bits[n] = v > 0
        states1[n] = x1
        states2[n] = x2
        noise = p.noise_rms * rng.standard_normal(shape) if rng is not None else 0.0
        x2_next = int2(x2, x1, v, p)
        x1, change = int1(x1, change, u[n] + noise, v, p)
        x2 = x2_next
    return bits, states1, states2


def fit_int1(x1, u, v, b1=1 / 8):
    """INT1's transfer per clock from a run in loop conditions, by least squares.

    x1 holds the state at the end of each clock's phase 2 (one more sample than u and v), u the input and v the
    bit of each clock, all in FS.
    """
    x1, u, v = (np.asarray(a, dtype=float) for a in (x1, u, v))
    if x1.ndim != 1 or u.shape != v.shape or x1.size != u.size + 1:
        raise ValueError("x1 needs one sample more than u and v")
    if not (np.isfinite(x1).all() and np.isfinite(u).all() and np.isin(v, (-1, 1)).all()):
        raise ValueError("the run has a non-finite state or input, or a bit that is not +1 or -1")
    change = np.diff(x1)
    state = x1[1:-1]
    drive = b1 * (u[1:] - v[1:])
    columns = np.column_stack([drive, np.ones_like(drive), -state, -state**3, change[:-1]])
    if change.size < 4 * columns.shape[1] or np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ValueError("too few clocks, or too little variety in them, to fit gain, offset, leak and memory")
    solution, *_ = np.linalg.lstsq(columns, change[1:], rcond=None)
    gain, shift, leak, leak3, memory = solution
    residual = change[1:] - columns @ solution
    return {"int1_gain": gain, "int1_offset": shift / (gain * b1), "int1_leak": leak, "int1_leak3": leak3,
            "int1_memory": memory, "int1_fit_rms": float(np.sqrt(np.mean(residual**2)))}


def fit_int2(x2, x1, v):
    """INT2's coefficients per clock from a run in loop conditions, by least squares.

    x2 holds the state after each clock's phase 1 (one more sample than x1 and v), x1 the state that INT2 sampled
    in the phase 2 before, v the bit of the clock, all in FS.
    """
    x2, x1, v = (np.asarray(a, dtype=float) for a in (x2, x1, v))
    if x2.ndim != 1 or x1.shape != v.shape or x2.size != x1.size + 1:
        raise ValueError("x2 needs one sample more than x1 and v")
    if not (np.isfinite(x2).all() and np.isfinite(x1).all() and np.isin(v, (-1, 1)).all()):
        raise ValueError("the run has a non-finite state, or a bit that is not +1 or -1")
    columns = np.column_stack([x1, -v, -x2[:-1], np.ones_like(x1)])
    if x1.size < 4 * columns.shape[1] or np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise ValueError("too few clocks, or too little variety in them, to fit c1, a2, leak and offset")
    solution, *_ = np.linalg.lstsq(columns, np.diff(x2), rcond=None)
    c1, a2, leak, shift = solution
    residual = np.diff(x2) - columns @ solution
    return {"c1": c1, "a2": a2, "int2_leak": leak, "int2_offset": shift,
            "int2_fit_rms": float(np.sqrt(np.mean(residual**2)))}


SETTLING_CLOCKS = 512
TRANSFER_CLOCKS = 2**16
INL_INPUTS_PCT = np.arange(-70, 71, 5)

SINE_HZ = 2.0
SINE_AMPLITUDE = 0.5
RECORD_CLOCKS = 16384
# a hann window spreads DC and a coherent sine into one bin each side
SIGNAL_BINS = 1
DC_BINS = 2

BOLTZMANN = 1.380649e-23


def decimator(bits):
    """sinc3 words of a 0/1 bitstream (one row a clock, any trailing shape), one every OSR clocks, the last
    ending on the last bit; unsigned offset binary from 0 to 2^18, mid-scale 2^17."""
    bits = np.asarray(bits)
    columns = bits.reshape(bits.shape[0], -1)
    words = np.column_stack([sinc3_words(column) for column in columns.T])
    first = (words.shape[0] - 1) % OSR
    return words[first::OSR].reshape((-1,) + bits.shape[1:])


def dc_word_pct(p, u_pct, clocks=200, seed=1):
    """Last decimated word, % FS, of runs from zero states at DC inputs u_pct (% FS, any shape), as mod_dc reads it."""
    levels = np.asarray(u_pct, dtype=float) / 100
    bits, _, _ = run_loop(np.broadcast_to(levels, (clocks,) + levels.shape), p, seed)
    return word_pct(decimator(bits)[-1])


def dc_transfer(p, inputs_pct=INL_INPUTS_PCT, clocks=TRANSFER_CLOCKS, seed=1):
    """Mean decimated word, % FS, at each DC input (% FS) over clocks after the states have settled.

    Over a run, v sums to the input's sum less the change of x1 over b1, so the ideal loop's mean word misses the
    input by at most 2 max|x1| / (b1 clocks). For x1 within 0.39 FS, 2^16 clocks keep that below 0.0095% FS.
    """
    levels = np.asarray(inputs_pct, dtype=float) / 100
    bits, _, _ = run_loop(np.broadcast_to(levels, (SETTLING_CLOCKS + clocks,) + levels.shape), p, seed)
    return word_pct(decimator(bits[SETTLING_CLOCKS:])).mean(axis=0)


def inl_pct(p, inputs_pct=INL_INPUTS_PCT, clocks=TRANSFER_CLOCKS, seed=1):
    """INL of the loop's DC transfer, % FS."""
    return transfer_inl_pct(inputs_pct, dc_transfer(p, inputs_pct, clocks, seed))


def transfer_inl_pct(inputs_pct, outputs_pct):
    """Largest distance of a DC transfer from its least-squares straight line, % FS."""
    inputs, outputs = (np.asarray(a, dtype=float) for a in (inputs_pct, outputs_pct))
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < 3:
        raise ValueError("a transfer needs at least three inputs and one output for each")
    if not (np.isfinite(inputs).all() and np.isfinite(outputs).all()):
        raise ValueError("a transfer holds a non-finite input or output")
    least_squares_line = np.polyval(np.polyfit(inputs, outputs, 1), inputs)
    return float(np.max(np.abs(outputs - least_squares_line)))


def sine_bits(p, seed=1):
    """Bits of a record of RECORD_CLOCKS at a coherent -6 dBFS, 2 Hz sine, after a settling stretch."""
    clock = np.arange(SETTLING_CLOCKS + RECORD_CLOCKS)
    u = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_HZ / FCLK * clock)
    bits, _, _ = run_loop(u, p, seed)
    return bits[SETTLING_CLOCKS:]


def sndr_db(p, seed=1):
    """SNDR of the loop at a -6 dBFS, 2 Hz sine in 0 to 8 Hz, the input noise drawn with a fixed seed."""
    return record_sndr_db(2.0 * sine_bits(p, seed) - 1, SINE_HZ)


def hann(size):
    """Periodic Hann window: a coherent sine falls into its own bin and the two beside it."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(size) / size)


def record_sndr_db(record, frequency, band=FCLK / (2 * OSR), fclk=FCLK):
    """Signal power over all other power from 0 to band of a record (FS, one sample a clock) holding a whole
    number of periods of a sine at frequency."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 2 * OSR or not np.isfinite(record).all():
        raise ValueError("a record is a finite 1-d array of at least two words' worth of samples")
    resolution = fclk / record.size
    signal = frequency / resolution
    if abs(signal - round(signal)) > 1e-9:
        raise ValueError(f"{frequency} Hz is not coherent with {record.size} samples at {fclk} Hz")
    signal = round(signal)
    last = int(np.floor(band / resolution + 1e-9))
    if signal - SIGNAL_BINS < DC_BINS or signal + SIGNAL_BINS > last:
        raise ValueError(f"{frequency} Hz does not lie inside the band of 0 to {band} Hz clear of DC")

    power = np.abs(np.fft.rfft(record * hann(record.size)))[: last + 1] ** 2
    signal_bins = np.arange(signal - SIGNAL_BINS, signal + SIGNAL_BINS + 1)
    dc_bins = np.arange(DC_BINS)
    other = np.delete(power, np.concatenate([signal_bins, dc_bins]))
    return float(10 * np.log10(power[signal_bins].sum() / other.sum()))


def spectrum(bits, fclk=FCLK):
    """Frequency (Hz) and level (dBFS, Hann window) of a 0/1 bitstream; a full-scale sine reads 0 dBFS."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("a bitstream holds only 0 and 1")
    window = hann(bits.size)
    amplitude = 2 * np.abs(np.fft.rfft((2.0 * bits - 1) * window)) / window.sum()
    with np.errstate(divide="ignore"):
        return np.fft.rfftfreq(bits.size, 1 / fclk), 20 * np.log10(amplitude)


def ktc_variance(temp_c, capacitance):
    """Sampled noise of a capacitor, V^2."""
    return BOLTZMANN * (temp_c + 273.15) / capacitance


def inband_uv(variance_per_clock):
    """In-band rms, uV, of white noise at the input of variance V^2 drawn once a clock."""
    return float(np.sqrt(variance_per_clock / OSR) * 1e6)


def x2_inband_uv(variance_per_clock, p):
    """In-band input-referred rms, uV, of a white error of variance V^2 added to x2 once a clock.

    The error reaches the input through (1 - z^-1)/(b1 c1). Its power gain 4 sin^2(w/2)/(b1 c1)^2, integrated
    from 0 to pi/OSR and divided by pi, gives the in-band share (2/OSR - 2 sin(pi/OSR)/pi)/(b1 c1)^2.
    """
    share = (2 / OSR - 2 * np.sin(np.pi / OSR) / np.pi) / (p.b1 * p.c1) ** 2
    return float(np.sqrt(variance_per_clock * share) * 1e6)


WORST = {"inl_pct": max, "noise_uv": max, "sndr_db": min}


def worst(values, figure):
    """Worst of several corners' values of a figure: the largest INL or noise, the smallest SNDR."""
    if figure not in WORST:
        raise ValueError(f"no worst is known for {figure!r}")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"{figure} needs numbers, got {values!r}") from None
    if not values or not np.isfinite(values).all():
        raise ValueError(f"{figure} needs finite values, got {values}")
    return WORST[figure](values)


def parameters_from(mapping):
    """Parameters from a mapping (a loaded JSON object) that names every field once, each a finite number."""
    names = [field.name for field in fields(Parameters)]
    if not isinstance(mapping, Mapping):
        raise ValueError("parameters come as a mapping of name to number")
    missing = [name for name in names if name not in mapping]
    unknown = [name for name in mapping if name not in names]
    if missing or unknown:
        raise ValueError(f"parameters missing {missing}, unknown {unknown}")
    for name, value in mapping.items():
        if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
            raise ValueError(f"parameter {name} = {value!r} is not a finite number")
    return Parameters(**{name: float(mapping[name]) for name in names})


def parameters_dict(p):
    """Parameters as a mapping of name to number, ready for JSON."""
    return {field.name: float(getattr(p, field.name)) for field in fields(Parameters)}
