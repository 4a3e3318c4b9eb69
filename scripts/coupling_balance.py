"""Coupling of the summing nodes sp and sn to the ports of an extracted stage."""

import argparse
import re
import sys
from collections import defaultdict

SUPPLIES = {"vdd", "vss"}
SWAPS = {"sp": "sn", "sn": "sp", "vip": "vin", "vin": "vip", "op": "on", "on": "op"}
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def mirror(net):
    if net in SWAPS:
        return SWAPS[net]
    match = re.fullmatch(r"(c\d[ab]_)(up|dn)(_b)?", net)
    if match:
        return match.group(1) + {"up": "dn", "dn": "up"}[match.group(2)] + (match.group(3) or "")
    return net


def farads(text):
    scale = UNITS.get(text[-1].lower(), 1.0) if text[-1].isalpha() else 1.0
    return float(text[:-1] if text[-1].isalpha() else text) * scale


def read(path):
    """Coupling in fF between each pair of nets, and the subcircuit's ports."""
    couplings = defaultdict(float)
    ports = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                ports = fields[2:]
            elif fields[0][0] in "cC" and len(fields) >= 4:
                try:
                    value = farads(fields[3])
                except ValueError:
                    sys.exit(f"{path}:{number}: capacitor value {fields[3]!r} is not a number")
                couplings[frozenset(fields[1:3])] += value * 1e15
    if not ports:
        sys.exit(f"{path}: no .subckt line")
    return couplings, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    args = parser.parse_args()
    try:
        couplings, ports = read(args.netlist)
    except OSError as error:
        sys.exit(f"cannot read {args.netlist}: {error.strerror}")

    def c(a, b):
        return couplings.get(frozenset((a, b)), 0.0)

    for node in ("sp", "sn", "vip", "vin"):
        if node not in ports and not any(node in pair for pair in couplings):
            sys.exit(f"{args.netlist}: no net {node}")

    # TABLE
    nets = [net for net in ports if net not in SUPPLIES | {"sp", "sn"}]
    if "cmc" not in nets and any("cmc" in pair for pair in couplings):
        nets.append("cmc")
    print(f"{'net':12s} {'sp fF':>8s} {'sn fF':>8s}")
    for net in nets:
        print(f"{net:12s} {c('sp', net):8.3f} {c('sn', net):8.3f}")

    # FIGURES
    worst_net = max(nets, key=lambda net: abs(c("sp", net) - c("sn", mirror(net))))
    print(f"sp_cross_fF = {c('sp', 'vip') - c('sp', 'vin'):.4f}")
    print(f"sn_cross_fF = {c('sn', 'vin') - c('sn', 'vip'):.4f}")
    print(f"worst_mirror_fF = {c('sp', worst_net) - c('sn', mirror(worst_net)):.4f}")
    print(f"worst_mirror_net = {worst_net}")


if __name__ == "__main__":
    main()
