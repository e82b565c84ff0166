"""Realisation of the reduced model as a netlist (On Passivity of the Super Node Algorithm, section III.C, equation 19).

A model without inductance has no pole arms, so each branch is one resistor
and one capacitor at most.
"""

from .netlist import Element, Netlist


def realise_rc(model, netlist, header=()):
    """The reduced subcircuit: the cell's devices unchanged, ports in the original order."""
    names = model.nodes
    elements = []
    for number, (first, second, conductance) in enumerate(model.conductances):
        nodes = (names[first], model.datum if second is None else names[second])
        elements.append(Element(f"R{number}", nodes, float(1.0 / conductance)))
    for number, (first, second, capacitance) in enumerate(model.capacitances):
        nodes = (names[first], model.datum if second is None else names[second])
        elements.append(Element(f"C{number}", nodes, float(capacitance)))
    return Netlist(netlist.name, list(netlist.ports), elements, list(netlist.devices),
                   title=f"* {netlist.name} reduced by fewer-nodes", source=netlist.source)
