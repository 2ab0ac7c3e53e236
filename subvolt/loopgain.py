import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from subvolt.wrdata import load_table

SWEEP = "dec 20 10m 1g"
KIT_TERMINALS = {"sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b")}
LOG_FAULTS = re.compile(r"^\s*error|singular matrix|simulation\(s\) aborted|timestep too small|no convergence",
                        re.IGNORECASE | re.MULTILINE)
SANE_LEVEL = (0.1, 0.9)

# margins are taken above the corners of the off-switch leakage and the c_f hold, which lie below
# 30 Hz; settling within a 488 us half period depends on nothing below 100 Hz
BAND_HZ = 100.0


class NetlistError(Exception):
    pass


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Break:
    """A 0 V source between net (the driving side) and the terminals listed, which move to net_brk."""
    block: str
    terminals: tuple
    net: str


@dataclass(frozen=True)
class Loop:
    """Breaks driven together: a pair of sides in antiphase (differential) or every side in phase (parallel).

    Breaks in opened are held open for AC by an inductor while this loop is measured.
    """
    name: str
    phase: int
    paths: tuple
    breaks: tuple
    signs: tuple
    opened: tuple = ()


INT1_P = Break("int1", (("xa1", "inp"),), "h1p")
INT1_N = Break("int1", (("xa1", "inn"),), "h1n")
INT2_P = Break("int2", (("xa3", "inp"),), "s2p")
INT2_N = Break("int2", (("xa3", "inn"),), "s2n")
CM = Break("fdamp", (("xn5", "g"), ("xp5", "g"), ("xn6", "g"), ("xp6", "g")), "cmb")

# open int1's outer loop for the common-mode loops of a1 and a2: with one amplifier's common-mode loop
# cut, the path through c_f, c_h, a1 and a2 inverts twice and closes a positive common-mode loop of its own
INT1_OPEN = (INT1_P, INT1_N)

LOOPS = (
    Loop("int1", 2, ("xint1", "xint1"), (INT1_P, INT1_N), (1, -1)),
    Loop("cm_a1", 2, ("xint1.xa1",), (CM,), (1,), INT1_OPEN),
    Loop("cm_a2", 2, ("xint1.xa2",), (CM,), (1,), INT1_OPEN),
    Loop("int2", 1, ("xint2", "xint2"), (INT2_P, INT2_N), (1, -1)),
    Loop("cm_a3", 1, ("xint2.xa3",), (CM,), (1,)),
)

# a3 has no reset switch, so in phase 1 its summing node has a DC path only through one off switch,
# against the gate leakage of the on switches at 2 vdd, and the operating point drifts toward a rail;
# an inductor across each c_f sets the zero-state point and is an open circuit above 1 Hz
DC_HOLDS = (("int2", "x2p", "s2p"), ("int2", "x2n", "s2n"))
HOLD_HENRY = "1e12"

# an open break is an inductor in series, closed at DC and, against about 80 fF of amplifier input,
# open above about 0.2 Hz; newton fails on this bench and the transient op that stands in sees the
# inductor open, so a1's common-mode bias in that run can sit tens of mV from the closed run's
OPEN_HENRY = "1e12"

OP_NODES = {
    2: ("vdda", "vinv", "x1p", "x1n", "xint1.sp", "xint1.sn", "xint1.h1p", "xint1.h1n", "xint1.o1p", "xint1.o1n",
        "xint1.t2p", "xint1.t2n", "xint1.xa1.cmb", "xint1.xa2.cmb", "x2p", "x2n"),
    1: ("vdda", "vinv", "x1p", "x1n", "xint2.s2p", "xint2.s2n", "x2p", "x2n", "xint2.xa3.cmb"),
}

# switch gates and latch clocks held in each phase, in units of vdd
PHASE_LEVELS = {
    2: {"b1": 0, "b1e": 0, "b2": 2, "b2e": 2, "g1n": 1, "g2n": 0, "p1": 0, "p1n": 1, "p1e": 0, "p2": 1, "p2n": 0},
    1: {"b1": 2, "b1e": 2, "b2": 0, "b2e": 0, "g1n": 0, "g2n": 1, "p1": 1, "p1n": 0, "p1e": 1, "p2": 0, "p2n": 1},
}

BENCH = """\
* supplies
vsup vdd 0 {{vdd}}
vbody vbody 0 0
rbody vbody vbp 10k
rdda vdd vdda 10

* inputs and dac levels at mid-rail
vmid mid 0 {{vdd/2}}
rinp mid vinp 100k
rinn mid vinn 100k
rdacp mid dacp 10k
rdacn mid dacn 10k

* switch gates held in phase {phase}
{gates}

* bias and integrators as in the top cell
xvinv vinv vdda 0 vbp vinv
xint1 vinp vinn dacp dacn x1p x1n vinv b1 b1e b2 g1n g2n vdd vdda 0 vbp int1
xint2 x1p x1n dacp dacn x2p x2n vinv b1 b2 b2e g1n vdd vdda 0 vbp int2
xlatch x2p x2n p1 p1n p1e p2 p2n q qb vdda 0 vbp latch
"""


def parse_blocks(text):
    """Subcircuit blocks of a flat netlist by name, as (ports, body lines, parameter defaults); identical repeats are merged."""
    blocks = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None or not current[2]:
                raise NetlistError(f"continuation line with nothing to continue: {line}")
            current[2][-1] += " " + line[1:].strip()
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current[0]}")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [],
                       [word for word in words[2:] if "=" in word])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no open subcircuit")
            name, ports, body, defaults = current
            if name in blocks and blocks[name] != (ports, body, defaults):
                raise NetlistError(f"subcircuit {name} is defined twice, differently")
            blocks[name] = (ports, body, defaults)
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            raise NetlistError(f"line outside any subcircuit: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    if not blocks:
        raise NetlistError("the netlist holds no subcircuit")
    return blocks


def write_blocks(blocks):
    text = []
    for name, (ports, body, defaults) in blocks.items():
        text.append(" ".join([".subckt", name, *ports, *defaults]))
        text.extend(body)
        text.append(f".ends {name}\n")
    return "\n".join(text)


def instance_nets(words):
    """Node words and master of an x line: x name nodes... master params..."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance line has no nodes: {' '.join(words)}")
    return plain[:-1], plain[-1].lower()


def move_terminal(blocks, block, instance, terminal, old, new):
    """Rename net old to new on one terminal of one instance line of a block."""
    if block not in blocks:
        raise NetlistError(f"subcircuit {block} is not in the netlist")
    body = blocks[block][1]
    for index, line in enumerate(body):
        words = line.split()
        if words[0].lower() != instance:
            continue
        if not instance.startswith("x"):
            raise NetlistError(f"{block}.{instance} is not a subcircuit instance")
        nodes, master = instance_nets(words)
        if master in blocks:
            names = blocks[master][0]
        elif master in KIT_TERMINALS:
            names = KIT_TERMINALS[master]
        else:
            raise NetlistError(f"{block}.{instance} uses {master}, whose terminals are not known")
        if terminal not in names or len(names) != len(nodes):
            raise NetlistError(f"{block}.{instance} has no terminal {terminal} of {master}")
        position = names.index(terminal)
        if nodes[position].lower() != old:
            raise NetlistError(f"{block}.{instance} terminal {terminal} is on {nodes[position]}, not {old}")
        words[1 + position] = new
        body[index] = " ".join(words)
        return
    raise NetlistError(f"instance {instance} is not in subcircuit {block}")


def insert_break(blocks, cut):
    """Move the chosen terminals to net_brk and join the two by a 0 V source, with a current source at net."""
    body = blocks.get(cut.block, (None, None))[1]
    if body is None:
        raise NetlistError(f"subcircuit {cut.block} is not in the netlist")
    if any(line.split()[0].lower() == f"vbrk_{cut.net}" for line in body):
        return
    for instance, terminal in cut.terminals:
        move_terminal(blocks, cut.block, instance, terminal, cut.net, f"{cut.net}_brk")
    body.append(f"vbrk_{cut.net} {cut.net}_brk {cut.net} dc 0 ac 0")
    body.append(f"ibrk_{cut.net} 0 {cut.net} dc 0 ac 0")


def insert_open_break(blocks, cut, henry=OPEN_HENRY):
    """Move the chosen terminals to net_brk and join the two by an inductor, closed at DC and open for AC."""
    body = blocks.get(cut.block, (None, None))[1]
    if body is None:
        raise NetlistError(f"subcircuit {cut.block} is not in the netlist")
    if any(line.split()[0].lower() in (f"vbrk_{cut.net}", f"lbrk_{cut.net}") for line in body):
        raise NetlistError(f"{cut.block} already has a break at {cut.net}")
    for instance, terminal in cut.terminals:
        move_terminal(blocks, cut.block, instance, terminal, cut.net, f"{cut.net}_brk")
    body.append(f"lbrk_{cut.net} {cut.net}_brk {cut.net} {henry}")


def broken_netlist(text, loops=LOOPS, opened=()):
    """Every break of the loops as a 0 V source, except those in opened, which are inductors."""
    blocks = parse_blocks(text)
    for name in ("int1", "int2", "vinv", "latch", "fdamp"):
        if name not in blocks:
            raise NetlistError(f"subcircuit {name} is not in the netlist; list it in the bench's cell")
    for cut in opened:
        insert_open_break(blocks, cut)
    for loop in loops:
        for cut in loop.breaks:
            if cut not in opened:
                insert_break(blocks, cut)
    for block, output, summing in DC_HOLDS:
        blocks[block][1].append(f"lhold_{summing} {output} {summing} {HOLD_HENRY}")
    return write_blocks(blocks)


def vector_names(loop):
    """Per break: load-side node, driving node, branch of the 0 V source."""
    names = []
    for path, cut in zip(loop.paths, loop.breaks):
        names += [f"v({path}.{cut.net}_brk)", f"v({path}.{cut.net})", f"i(v.{path}.vbrk_{cut.net})"]
    return names


def injection(loop, kind):
    """alter lines that set (or clear) one injection, split evenly over the sides with their signs."""
    amplitude = 1.0 / len(loop.breaks)
    lines_on, lines_off = [], []
    for path, cut, sign in zip(loop.paths, loop.breaks, loop.signs):
        source = f"@{kind}.{path}.{kind}brk_{cut.net}"
        lines_on.append(f"alter {source}[acmag] = {amplitude:g}")
        lines_on.append(f"alter {source}[acphase] = {0 if sign > 0 else 180}")
        lines_off.append(f"alter {source}[acmag] = 0")
    return lines_on, lines_off


def nodesets(loops, vdd):
    """Start every amplifier node near the inverter trip point; newton fails from zero on the floating nodes."""
    nodes = [node for node in OP_NODES[1] + OP_NODES[2] if node != "vdda"]
    for loop in loops:
        for path, cut in zip(loop.paths, loop.breaks):
            nodes += [f"{path}.{cut.net}", f"{path}.{cut.net}_brk"]
    return ".nodeset " + " ".join(f"v({node})={0.42 * vdd:.4g}" for node in dict.fromkeys(nodes))


def runs(loops=LOOPS):
    """Loops grouped into ngspice runs by phase and by the breaks held open, each run under its name."""
    groups = {}
    for loop in loops:
        if set(loop.breaks) & set(loop.opened):
            raise NetlistError(f"loop {loop.name} drives a break that it holds open")
        name = f"phase{loop.phase}" + "".join(f"_{cut.net}" for cut in loop.opened)
        groups.setdefault(name, (loop.phase, loop.opened, []))[2].append(loop)
    return groups


def deck(phase, header, netlist, vdd, mine, op_file, loops=LOOPS):
    gates = "\n".join(f"v{net}s {net}s 0 {{{level}*vdd}}\nr{net}s {net}s {net} 10k"
                      for net, level in PHASE_LEVELS[phase].items())
    saved = [f"v({node})" for node in OP_NODES[phase]]
    for loop in mine:
        saved += vector_names(loop)
    control = ["set num_threads=1", "save " + " ".join(dict.fromkeys(saved)), "op",
               f"wrdata {op_file} " + " ".join(f"v({node})" for node in OP_NODES[phase])]
    for loop in mine:
        for kind, tag in (("v", "voltage"), ("i", "current")):
            on, off = injection(loop, kind)
            control += on + [f"ac {SWEEP}", f"wrdata {loop.name}_{tag}.txt " + " ".join(vector_names(loop))] + off
    return "\n".join([f"loop gains in phase {phase}", f".include {header}", f".include {netlist}",
                      BENCH.format(phase=phase, gates=gates), nodesets(loops, vdd), ".control", *control, ".endc", ".end", ""])


def read_wrdata(path, vectors, complex_values=True):
    """Columns as wrdata writes them, a scale column before each vector (real and imaginary if complex)."""
    path = Path(path)
    table = load_table(path, SimulationError, SimulationError, path.name)
    width = 3 if complex_values else 2
    if table.shape[1] != width * vectors or table.shape[0] < 1:
        raise SimulationError(f"{path.name} has {table.shape[1]} columns, not {width * vectors}")
    if not np.isfinite(table).all():
        raise SimulationError(f"{path.name} holds non-finite values")
    scale = table[:, 0]
    if np.any(table[:, 0::width] != scale[:, None]):
        raise SimulationError(f"{path.name} has scale columns that disagree")
    if complex_values:
        values = [table[:, width * k + 1] + 1j * table[:, width * k + 2] for k in range(vectors)]
        if scale.size < 2 or np.any(np.diff(scale) <= 0):
            raise SimulationError(f"{path.name} has frequencies that do not rise")
    else:
        values = [table[:, width * k + 1] for k in range(vectors)]
    return scale, values


def voltage_return_ratio(v_load, v_drive):
    return -v_drive / v_load


def current_return_ratio(i_branch, injected=1.0):
    """i_branch flows in the 0 V source from the load side to the driving side, where the current goes in."""
    into_load = -i_branch
    return (injected - into_load) / into_load


def tian(tv, ti):
    """Loop gain from the voltage and current return ratios of one break point."""
    return (tv * ti - 1) / (tv + ti + 2)


def combine(values, signs):
    """Load, drive and branch vectors of the sides, summed with their signs."""
    if len(values) != 3 * len(signs):
        raise SimulationError(f"{len(values)} vectors for {len(signs)} sides")
    return [sum(sign * values[3 * side + k] for side, sign in enumerate(signs)) for k in range(3)]


def loop_gain(voltage_run, current_run, signs=(1,)):
    frequency, voltage = voltage_run
    frequency_i, current = current_run
    if frequency.shape != frequency_i.shape or np.any(frequency != frequency_i):
        raise SimulationError("the voltage and current runs have different frequencies")
    v_load, v_drive, _ = combine(voltage, signs)
    if np.max(np.abs(v_load - v_drive - 1)) > 1e-6:
        raise SimulationError("the injected voltage is not 1 across the break; the alter did not take")
    _, _, i_branch = combine(current, signs)
    return frequency, tian(voltage_return_ratio(v_load, v_drive), current_return_ratio(i_branch))


def phase_deg(gain, anchor=0):
    """Unwrapped phase, between -180 and 180 degrees at the anchor point."""
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[anchor] / (2 * np.pi))
    return np.degrees(phase)


def crossover(frequency, gain):
    """Unity-gain frequency and phase margin at the crossing with the least margin.

    The phase is unwrapped from the point of largest loop gain, where the loop must be negative feedback;
    a dominant pole below the band leaves -90 degrees there, so 135 degrees is the limit.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or gain.shape != frequency.shape or np.any(np.diff(frequency) <= 0):
        raise ValueError("a loop gain needs two or more points at rising frequencies")
    if not np.isfinite(gain).all() or np.any(gain == 0):
        raise ValueError("the loop gain has zero or non-finite points")
    magnitude = 20 * np.log10(np.abs(gain))
    peak = int(np.argmax(magnitude))
    phase = phase_deg(gain, peak)
    if magnitude[peak] <= 0:
        raise ValueError(f"the loop gain stays below 0 dB from {frequency[0]:g} Hz, so it never crosses")
    if abs(phase[peak]) > 135:
        raise ValueError(f"the loop is not negative feedback at {frequency[peak]:g} Hz (phase {phase[peak]:.1f} deg)")
    sides = np.sign(magnitude)
    steps = np.flatnonzero(sides[:-1] != sides[1:])
    steps = steps[steps >= peak]
    if steps.size == 0:
        raise ValueError(f"the loop gain never falls through 0 dB below {frequency[-1]:g} Hz")
    best = None
    for k in steps:
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        if best is None or margin < best[1]:
            best = (10 ** log_f, margin)
    return best


def worst(margins):
    """Name and value of the least of several phase margins."""
    if not margins:
        raise ValueError("no phase margin to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]


def run_ngspice(deck_path, folder):
    log_path = folder / (deck_path.stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path.name}, see {log_path.name}")
    fault = LOG_FAULTS.search(text)
    if fault:
        raise SimulationError(f"ngspice reported '{fault.group(0).strip()}' in {log_path.name}")


def check_levels(phase, levels, vdd, run=None):
    run = run or f"phase{phase}"
    for node, level in zip(OP_NODES[phase], levels):
        print(f"operating point in {run}: {node} at {1000 * level:.2f} mV")
    for node, level in zip(OP_NODES[phase], levels):
        if node == "vdda":
            if level < 0.95 * vdd:
                raise SimulationError(f"vdda sits at {1000 * level:.1f} mV in {run}")
        elif not SANE_LEVEL[0] * vdd < level < SANE_LEVEL[1] * vdd:
            raise SimulationError(f"{node} sits at {1000 * level:.1f} mV in {run}, off the operating region")


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
        if not os.environ.get(key):
            raise SimulationError(f"{key} is not set; run this as a signoff command bench")
        values[key] = os.environ[key]
    start_up = Path(values["SPICE_USERINIT_DIR"]) / ".spiceinit"
    if not start_up.is_file() or "osdi" not in start_up.read_text():
        raise SimulationError(f"{start_up} does not load the kit's compiled models")
    return values


def measure():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    try:
        text = Path(env["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise NetlistError(f"the netlist can't be read: {error}") from None

    gains = {}
    for run, (phase, opened, mine) in runs().items():
        netlist = folder / f"{run}_loops.spice"
        netlist.write_text(broken_netlist(text, opened=opened))
        deck_path = folder / f"{run}.sp"
        op_file = f"{run}_op.txt"
        deck_path.write_text(deck(phase, env["SIGNOFF_HEADER"], netlist.name, vdd, mine, op_file))
        run_ngspice(deck_path, folder)
        _, levels = read_wrdata(folder / op_file, len(OP_NODES[phase]), complex_values=False)
        check_levels(phase, [level[0] for level in levels], vdd, run)
        for loop in mine:
            count = len(vector_names(loop))
            pair = [read_wrdata(folder / f"{loop.name}_{tag}.txt", count) for tag in ("voltage", "current")]
            gains[loop.name] = loop_gain(*pair, signs=loop.signs)

    figures, margins, faults = {}, {}, []
    for loop in LOOPS:
        frequency, gain = gains[loop.name]
        np.savetxt(folder / f"{loop.name}_loop.txt",
                   np.column_stack([frequency, 20 * np.log10(np.abs(gain)), phase_deg(gain)]))
        band = frequency >= BAND_HZ
        try:
            ugf, margin = crossover(frequency[band], gain[band])
        except ValueError as error:
            faults.append(f"loop {loop.name}: {error}")
            continue
        figures[f"pm_{loop.name}_deg"] = margin
        figures[f"ugf_{loop.name}_hz"] = ugf
        figures[f"loop_{loop.name}_db"] = 20 * np.log10(np.max(np.abs(gain[band])))
        if loop.name.startswith("cm_"):
            margins[loop.name] = margin
    if not faults:
        figures["pm_cm_deg"] = worst(margins)[1]
    return figures, faults


def main():
    try:
        figures, faults = measure()
    except (NetlistError, SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for fault in faults:
        print(f"error: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
