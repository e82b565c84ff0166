"""Coupling capacitance that Magic's extresist counts twice.

extresist adds every coupling capacitor of a net to the net's own capacitance
and spreads that total over the net's resistor nodes as capacitance to the
substrate, while ext2spice still writes the coupling capacitors whose ends
survive (Magic issue 550). Each net's substrate capacitance is therefore
scaled down by the coupling that is written for it, so that every coupling
is counted once. Coupling to a net whose node extresist removed stays as
substrate capacitance, which is where extresist put it.
"""

import argparse
import sys
from collections import defaultdict
from dataclasses import replace
from pathlib import Path

from ..spice.netlist import NetlistError, read_netlist, write_subckt

SUBSTRATE = "VNB"


class CouplingError(Exception):
    pass


def resistive_nets(netlist):
    """Each node's net, the connected parts of the resistor graph, named by their smallest node name."""
    parent = {node: node for node in netlist.nodes()}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for item in netlist.elements:
        if item.kind == "R":
            first, second = (root(node) for node in item.nodes)
            if first != second:
                parent[max(first, second)] = min(first, second)
    return {node: root(node) for node in parent}


def correct(netlist, substrate=SUBSTRATE):
    """The netlist with each net's substrate capacitance less the coupling written for it, and the factors."""
    nets = resistive_nets(netlist)
    if substrate not in nets:
        raise CouplingError(f"{netlist.name}: no substrate node {substrate}")
    substrate_net = nets[substrate]
    grounded = defaultdict(float)
    written = defaultdict(float)
    for item in netlist.elements:
        if item.kind != "C":
            continue
        first, second = (nets[node] for node in item.nodes)
        if first == second:
            continue
        if substrate_net in (first, second):
            grounded[second if first == substrate_net else first] += item.value
        else:
            written[first] += item.value
            written[second] += item.value

    factors = {}
    for net, coupling in written.items():
        if coupling > grounded[net]:
            raise CouplingError(f"{netlist.name}: net {net} has {coupling * 1e15:.5f} fF of coupling but only "
                                f"{grounded[net] * 1e15:.5f} fF to the substrate, so its coupling was not "
                                f"counted twice")
        factors[net] = (grounded[net] - coupling) / grounded[net]

    elements = []
    for item in netlist.elements:
        if item.kind == "C":
            first, second = (nets[node] for node in item.nodes)
            if first != second and substrate_net in (first, second):
                net = second if first == substrate_net else first
                item = replace(item, value=item.value * factors.get(net, 1.0))
        elements.append(item)
    corrected = replace(netlist, elements=elements)
    return corrected, {net: (grounded[net], written[net], factors.get(net, 1.0)) for net in grounded}


def main(argv=None):
    parser = argparse.ArgumentParser(description="count Magic's coupling capacitance once")
    parser.add_argument("raw", help="netlist written by Magic with extresist")
    parser.add_argument("out", help="corrected netlist")
    arguments = parser.parse_args(argv)
    try:
        netlist = read_netlist(arguments.raw)
        corrected, factors = correct(netlist)
    except (NetlistError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    removed = sum(grounded * (1 - factor) for grounded, _, factor in factors.values())
    header = [f"coupling counted once by fewer_nodes.coupling: {removed * 1e15:.4f} fF of substrate "
              f"capacitance removed over {sum(1 for *_, factor in factors.values() if factor < 1)} nets"]
    lines = Path(arguments.raw).read_text().splitlines()
    header += [line[1:].strip() for line in lines[1:3] if line.startswith("* written by")]
    write_subckt(arguments.out, replace(corrected, title=lines[0] if lines else ""), header=header)
    return 0


if __name__ == "__main__":
    sys.exit(main())
