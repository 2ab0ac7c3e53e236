"""Capacitance of each net in an extracted netlist: to ground, and coupled to every other net.

Usage: python3 -m subvolt.netcap NETLIST [NET ...]
"""
import re
import sys
from collections import defaultdict

GROUND = {"0", "vss", "gnd"}
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def net_caps(lines):
    """Per net, its capacitance to ground and its couplings, in F, from the C lines of a netlist."""
    ground = defaultdict(float)
    coupled = defaultdict(lambda: defaultdict(float))
    found = False
    for number, line in enumerate(lines, 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        a, b, c = fields[1], fields[2], value(fields[3])
        found = True
        if a in GROUND and b in GROUND:
            continue
        if b in GROUND:
            ground[a] += c
        elif a in GROUND:
            ground[b] += c
        else:
            coupled[a][b] += c
            coupled[b][a] += c
    if not found:
        raise ValueError("no capacitor in the netlist")
    return ground, coupled


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    with open(argv[1]) as handle:
        ground, coupled = net_caps(handle)
    nets = argv[2:] or sorted(set(ground) | set(coupled))
    print(f"{'net':10} {'ground fF':>10} {'coupled fF':>11}  largest couplings")
    for net in nets:
        if net not in ground and net not in coupled:
            raise SystemExit(f"netcap: no capacitor on {net}")
        others = sorted(coupled[net].items(), key=lambda item: -item[1])[:3]
        largest = ", ".join(f"{other} {c * 1e15:.2f}" for other, c in others)
        print(f"{net:10} {ground[net] * 1e15:10.2f} {sum(coupled[net].values()) * 1e15:11.2f}  {largest}")


if __name__ == "__main__":
    main(sys.argv)
