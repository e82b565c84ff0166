"""Realisation of the reduced model as a netlist (On Passivity of the Super Node Algorithm, section III.C, equation 19).

A model without inductance has no pole arms, so each branch is one resistor
and one capacitor at most. A fitted model gets one Foster arm for each residue.
"""

import numpy as np

from ..spice.netlist import Element, Netlist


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


SMALL_ARM = 1e-3
FOLD_MARGIN = 10.0
ROUND_OFF = 1e-12


def arm_share(fit, first, second, pole, omegas):
    """Largest ratio of one arm's admittance to its branch's over the sweep."""
    residue = fit.c[pole, first, second]
    worst = 0.0
    for omega in omegas:
        branch = fit.branches(1j * omega)[first, second]
        arm = residue / (1j * omega - fit.poles[pole])
        worst = max(worst, abs(arm) / abs(branch) if branch else np.inf)
    return worst


def fold(fit, first, second, pole):
    """Replace a fast arm by its DC value and first moment."""
    residue, sigma = fit.c[pole, first, second], -fit.poles[pole]
    c = fit.c[:, first, second].copy()
    c[pole] = 0.0
    fit.set_branch(first, second, fit.d[first, second] + residue / sigma,
                   fit.e[first, second] - residue / sigma ** 2, c)


def drop_small_arms(fit, f_max, frequencies, port_error, limit):
    """Fold small fast arms, solve branches again without small slow ones, and keep a drop only where the error holds.

    A slow arm is never folded: its replacement c/sigma - s c/sigma^2 grows as
    (omega/sigma)^2 above the pole and can swing e by orders of magnitude.
    """
    omegas = 2 * np.pi * np.asarray([frequency for frequency in frequencies if frequency <= f_max])
    size = fit.d.shape[0]
    candidates = []
    for first in range(size):
        for second in range(first, size):
            for pole in np.flatnonzero(fit.c[:, first, second]):
                share = arm_share(fit, first, second, pole, omegas)
                if share <= SMALL_ARM:
                    candidates.append((share, first, second, int(pole)))
    drops = {"folded": 0, "solved again": 0, "kept": 0}
    for _, first, second, pole in sorted(candidates):
        if not fit.c[pole, first, second] or arm_share(fit, first, second, pole, omegas) > SMALL_ARM:
            continue
        saved = (fit.d[first, second], fit.e[first, second], fit.c[:, first, second].copy())
        if -fit.poles[pole] > FOLD_MARGIN * 2 * np.pi * f_max:
            fold(fit, first, second, pole)
            kind = "folded"
        else:
            kept = [other for other in np.flatnonzero(fit.c[:, first, second]) if other != pole]
            fit.set_branch(first, second, *fit.refit(first, second, kept))
            kind = "solved again"
        if port_error(fit) > limit:
            fit.set_branch(first, second, *saved)
            kind = "kept"
        drops[kind] += 1
    return drops


def realise_rlc(fit, nodes, datum, netlist):
    """Foster form of every branch (equation 19): d and e in parallel with one arm for each residue.

    c > 0 gives a series R-L arm, R = sigma/c and L = 1/c. c < 0 gives a series
    R-C arm, R = sigma/|c| and C = |c|/sigma^2, whose conductance at DC, |c|/sigma,
    is taken off d.
    """
    elements = []
    size = len(nodes)
    dc_scale = np.abs(fit.dc).max()
    slope_scale = np.abs(fit.slope).max()

    def add(kind, first, second, value):
        elements.append(Element(f"{kind}{len(elements)}", (first, second), float(value)))

    for first in range(size):
        for second in range(first, size):
            ends = (nodes[first], datum if first == second else nodes[second])
            d = fit.d[first, second]
            for pole in np.flatnonzero(fit.c[:, first, second]):
                residue, sigma = fit.c[pole, first, second], -fit.poles[pole]
                middle = f"arm{len(elements)}"
                if residue > 0:
                    add("R", ends[0], middle, sigma / residue)
                    add("L", middle, ends[1], 1.0 / residue)
                else:
                    add("R", ends[0], middle, sigma / -residue)
                    add("C", middle, ends[1], -residue / sigma ** 2)
                    d -= -residue / sigma
            if abs(d) > ROUND_OFF * dc_scale:
                add("R", *ends, 1.0 / d)
            if abs(fit.e[first, second]) > ROUND_OFF * slope_scale:
                add("C", *ends, fit.e[first, second])
    return Netlist(netlist.name, list(netlist.ports), elements, list(netlist.devices),
                   title=f"* {netlist.name} reduced by fewer-nodes", source=netlist.source)
