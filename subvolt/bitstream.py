import os
import sys
from pathlib import Path

import numpy as np

from subvolt.figures import print_figures
from subvolt.wrdata import load_pairs

OSR = 64
ORDER = 3
STF_DELAY = 2


def sinc3_taps():
    box = np.ones(OSR)
    return np.convolve(np.convolve(box, box), box)


def sinc3_words(bits):
    """Sliding sinc3 sum of a 0/1 bitstream, one word per clock once the filter has filled."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("a bitstream holds only 0 and 1")
    taps = sinc3_taps()
    if bits.size < taps.size:
        raise ValueError(f"{bits.size} bits do not fill a sinc3 word of {taps.size}")
    return np.convolve(bits, taps, mode="valid").astype(np.int64)


def word_pct(word):
    """Unsigned offset-binary word, 0 to 2^18, as % of full scale."""
    return (np.asarray(word) / 2**17 - 1) * 100


def filtered_pct(signal_pct):
    taps = sinc3_taps()
    return np.convolve(signal_pct, taps / taps.sum(), mode="valid")


def read_waveform(path):
    """Columns time, clk, bs, vdd, differential input, as wrdata writes them (a time column before each)."""
    time, columns = load_pairs(path, ("clk", "bs", "vdd", "vin"), FileNotFoundError, ValueError)
    return time, columns["clk"], columns["bs"], columns["vdd"], columns["vin"]


def sample_at_falling_clock(time, clk, *signals):
    """Values at each falling clk edge, where the decimator samples bs; the input is sampled there too."""
    half = 0.5 * np.median(clk[clk > 0.5 * clk.max()]) if clk.max() > 0 else 0
    high = clk > half
    edges = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if edges.size == 0:
        raise ValueError("clk never falls")
    return [np.interp(time[edges], time, signal) for signal in signals]


def decide_bits(bs, vdd):
    """bs is vdd logic; a level between 20% and 80% of vdd is no bit."""
    ratio = bs / vdd
    if np.any((ratio > 0.2) & (ratio < 0.8)):
        raise ValueError("bs is between logic levels at a falling clk edge")
    return (ratio >= 0.8).astype(int)


def dc_figures(path):
    time, clk, bs, vdd, vin = read_waveform(path)
    bs_s, vdd_s, vin_s = sample_at_falling_clock(time, clk, bs, vdd, vin)
    bits = decide_bits(bs_s, vdd_s)
    word = sinc3_words(bits)[-1]
    in_pct = float(np.mean(vin_s[-sinc3_taps().size:] / vdd_s[-sinc3_taps().size:]) * 100)
    out_pct = float(word_pct(word))
    return {"word": int(word), "out_pct": out_pct, "in_pct": in_pct, "err_pct": out_pct - in_pct}


def tracking_error(bits, in_pct, delay=STF_DELAY):
    """Peak of sinc3(bits) against sinc3(input) delayed by the loop's STF, in % FS, with its sign."""
    out = word_pct(sinc3_words(bits))
    reference = filtered_pct(np.asarray(in_pct, dtype=float))
    if delay:
        out = out[delay:]
        reference = reference[:-delay]
    return peak(out - reference)


def peak(error):
    """The signed value of largest magnitude."""
    return float(error[np.argmax(np.abs(error))])


def sine_figures(path):
    time, clk, bs, vdd, vin = read_waveform(path)
    bs_s, vdd_s, vin_s = sample_at_falling_clock(time, clk, bs, vdd, vin)
    bits = decide_bits(bs_s, vdd_s)
    peak = tracking_error(bits, vin_s / vdd_s * 100)
    return {"track_err_pct": abs(peak), "track_err_signed_pct": peak, "words": int(sinc3_words(bits).size)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2) or argv[0] not in ("dc", "sine"):
        print("usage: python3 -m subvolt.bitstream dc|sine [waveform]", file=sys.stderr)
        return 2
    path = argv[1] if len(argv) == 2 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "bitstream.txt"
    return print_figures(lambda: (dc_figures if argv[0] == "dc" else sine_figures)(path), (OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
