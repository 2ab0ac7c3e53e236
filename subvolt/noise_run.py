import re
import sys
from pathlib import Path

import numpy as np

from subvolt import spicerun
from subvolt.netcap import net_caps
from subvolt.wrdata import load_table

DECK = Path(__file__).resolve().parents[1] / "benches" / "model_noise.sp"

PRINTED = ("supply_v", "phase2_x1_cm", "phase1_h1_cm", "phase1_x2_cm", "int1_var_v2", "a1_var_v2", "a3_var_v2")

# int1's gain is read at its lowest point between 100 hz and 10 khz, where it is flat between the peak
# that the 1e10 ohm resistors make near 20 hz and the one at int1's crossover; the unit at 1 khz
GAIN_BAND = (100.0, 10e3)
UNIT_FREQUENCY = 1e3

# each node's nets in the extracted int1, p side and n side, and the capacitor units on it, a side:
# the summing node in phase 1 with c_s and c_h, c_f added below in series with its floating held plate,
# the summing node in phase 2 without c_h, whose far plate then floats on a1's input, and a1's input
# node in phase 1, joined by its short to a1's output and the short's middle, with c_h, c_t and c_c
NODES = {
    "sum1_f": (("sp",), ("sn",), 2 + 4),
    "sum2_f": (("sp",), ("sn",), 2 + 16),
    "a1_node_f": (("h1p", "h1p_b", "m1p", "o1p"), ("h1n", "h1n_b", "m1n", "o1n"), 4 + 4 + 10),
}
CS_UNITS = 2
CF_UNITS = 16
HELD = (("cfp",), ("cfn",))

# an operating point is taken only with every amplifier node inside 10% to 90% of the supply
LEVELS = ("phase2_x1_cm", "phase1_h1_cm", "phase1_x2_cm")


def subcircuit(text, name):
    """The lines of one .subckt of a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b", text)
    if not match:
        raise spicerun.SpiceError(f"the netlist has no .subckt {name}")
    return match.group(0).splitlines()


def node_capacitance(ground, coupled, nets):
    """Capacitance of a node made of nets joined together: to ground and to every net outside it, in F."""
    nets = set(nets)
    missing = [net for net in nets if net not in ground and net not in coupled]
    if missing:
        raise spicerun.SpiceError(f"no capacitor on {', '.join(sorted(missing))} in the extracted int1")
    total = sum(ground[net] for net in nets)
    total += sum(c for net in nets for other, c in coupled[net].items() if other not in nets)
    return total


def node_figures(netlist_text, unit):
    """Each node's capacitance in F, units and extracted parasitics, the mean of its two sides."""
    ground, coupled = net_caps(subcircuit(netlist_text, "int1"))
    figures = {}
    for name, (plus, minus, units) in NODES.items():
        sides = [units * unit + node_capacitance(ground, coupled, nets) for nets in (plus, minus)]
        figures[name] = 0.5 * sum(sides)
    return figures


def held_plate_f(netlist_text):
    """The held plates' capacitance in F, apart from their coupling to the summing node, the mean of the sides."""
    ground, coupled = net_caps(subcircuit(netlist_text, "int1"))
    held = [node_capacitance(ground, coupled, nets) - coupled[nets[0]].get(summing, 0.0)
            for nets, summing in zip(HELD, ("sp", "sn"))]
    return 0.5 * sum(held)


def in_series(first, second):
    return first * second / (first + second)


def read_ac(path):
    """Frequency, int1's gain and the capacitor unit in F, from the wrdata file of the ac sweep."""
    table = load_table(path, spicerun.SpiceError, spicerun.SpiceError)
    if table.shape[1] != 4 or table.shape[0] < 3 or not np.isfinite(table).all():
        raise spicerun.SpiceError(f"{path} has {table.shape[1]} columns or non-finite values, not two wrdata pairs")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or np.any(table[:, 2] != frequency):
        raise spicerun.SpiceError(f"{path} does not hold one rising frequency sweep")
    return frequency, table[:, 1], table[:, 3]


def flat_gain(frequency, gain, band=GAIN_BAND):
    """The gain at its lowest point inside band, and that frequency; a lowest point on the band's edge fails."""
    inside = np.flatnonzero((frequency >= band[0]) & (frequency <= band[1]))
    if inside.size < 3:
        raise spicerun.SpiceError(f"the sweep has fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    lowest = inside[np.argmin(gain[inside])]
    if lowest in (inside[0], inside[-1]):
        raise spicerun.SpiceError(f"int1's gain falls to the edge of the band at {frequency[lowest]:g} Hz: no flat part")
    return float(gain[lowest]), float(frequency[lowest])


def unit_capacitance(frequency, unit, at=UNIT_FREQUENCY):
    if not frequency[0] <= at <= frequency[-1]:
        raise spicerun.SpiceError(f"the sweep does not reach {at:g} Hz")
    return float(np.interp(at, frequency, unit))


def check_log(log):
    """The noise analyses ran on the sparse solver and at an operating point inside the amplifiers' range."""
    if not re.search(r"(?im)^using sparse", log) or re.search(r"(?im)^using klu", log):
        raise spicerun.SpiceError("the run did not use the sparse solver, and klu breaks .noise")
    values = {name: spicerun.printed(log, name) for name in PRINTED}
    vdd = values["supply_v"]
    for name in LEVELS:
        if not 0.1 * vdd <= values[name] <= 0.9 * vdd:
            raise spicerun.SpiceError(f"{name} sits at {values[name] * 1e3:.1f} mV, off the amplifiers' range")
    return values


def characterise(folder, header=None, netlist=None):
    """Noise variances (V^2 differential) of INT1, A1 and A3 in their phases, INT1's gain from the dac, and the
    capacitance of C_S, of the summing node in each phase and of A1's input node, in F."""
    folder = Path(folder)
    header = Path(header or spicerun.environment_file("header"))
    netlist = Path(netlist or spicerun.environment_file("netlist"))
    log = spicerun.run(folder, "model_noise", DECK.read_text(), header, netlist)
    values = check_log(log)
    frequency, gain, units = read_ac(folder / "int1_ac.txt")
    unit = unit_capacitance(frequency, units)
    x1_gain, gain_hz = flat_gain(frequency, gain)
    figures = {"cap_unit_ff": unit * 1e15, "cs_f": CS_UNITS * unit}
    figures.update(node_figures(netlist.read_text(), unit))

    # in phase 1 c_f reaches the summing node only through its held plate, which floats
    figures["held_plate_f"] = held_plate_f(netlist.read_text())
    figures["sum1_f"] += in_series(CF_UNITS * unit, figures["held_plate_f"])
    figures.update({"x1_gain": x1_gain, "x1_gain_hz": gain_hz, "x1_v2": values["int1_var_v2"],
                    "h1_v2": values["a1_var_v2"], "x2_v2": values["a3_var_v2"],
                    "noise_cpu_s": spicerun.analysis_seconds(log)})
    return figures


if __name__ == "__main__":
    sys.exit(spicerun.bench_main(characterise))
