"""Nets bench: each written reduced case against its full network, from the written netlist's own elements."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np
import scipy.linalg as la

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import invariants  # noqa: E402
from fewer_nodes.reduction import network as nets, spef  # noqa: E402
from fewer_nodes.reduction.admittance import SuperNodeAdmittance  # noqa: E402
from fewer_nodes.reduction.passivity import SWEEP_POINTS, round_off_floor  # noqa: E402
from fewer_nodes.reduction.reduce import ReductionError, has_header, stated_f_max, sweep_frequencies  # noqa: E402
from fewer_nodes.reduction.report import admittance_error  # noqa: E402
from fewer_nodes.spice import netlist as spice, playback  # noqa: E402
from fewer_nodes.spice.errors import SimulationError  # noqa: E402
from fewer_nodes.spice.ngspice import cost  # noqa: E402
from fewer_nodes.timing import sta  # noqa: E402

POLE_TOLERANCE = 1e-9
PARTS = ("network", "transient")


class BenchError(Exception):
    pass


def case_network(path, passive=True):
    netlist = spice.read_netlist(path, passive=passive)
    return netlist, nets.assemble(netlist, "0", ports=list(netlist.ports))


def pencil_poles(network):
    """Natural frequencies with the ports shorted: eigenvalues of -G^ x = s C^ x.

    Unknowns that no L or C touches are eliminated first, so that the pencil has
    no infinite eigenvalue for round-off to turn into a large finite one.
    """
    admittance = SuperNodeAdmittance(network, network.ports)
    conductance, storage = admittance.g_hat.toarray(), admittance.c_hat.toarray()
    stored = np.flatnonzero(np.abs(storage).sum(axis=0) + np.abs(storage).sum(axis=1))
    static = np.setdiff1d(np.arange(conductance.shape[0]), stored)
    reduced = conductance[np.ix_(stored, stored)]
    if len(static):
        reduced = reduced - conductance[np.ix_(stored, static)] @ np.linalg.solve(
            conductance[np.ix_(static, static)], conductance[np.ix_(static, stored)])
    values = la.eigvals(-reduced, storage[np.ix_(stored, stored)])
    return values[np.isfinite(values)]


def right_half_plane(poles):
    """Poles whose real part is positive beyond round-off, relative to the largest pole."""
    if not len(poles):
        return np.zeros(0)
    scale = np.abs(poles).max()
    return poles[poles.real > POLE_TOLERANCE * scale]


def admittance_errors(full, reduced, frequencies):
    """Relative 2-norm error of the reduced port admittance at each frequency."""
    exact = SuperNodeAdmittance(full, full.ports)
    model = SuperNodeAdmittance(reduced, reduced.ports)
    return admittance_error(lambda frequency: exact.matrix(2j * np.pi * frequency),
                            lambda frequency: model.matrix(2j * np.pi * frequency), frequencies)


def resistor_conductance(netlist, network):
    """Nodal conductance of the written resistors alone, over the network's nodes."""
    index = network.index
    matrix = np.zeros((len(network.nodes), len(network.nodes)))
    for item in netlist.elements:
        if item.kind != "R":
            continue
        ends = [index.get(node) for node in item.nodes]
        for node in ends:
            if node is not None:
                matrix[node, node] += 1.0 / item.value
        if None not in ends:
            matrix[ends[0], ends[1]] -= 1.0 / item.value
            matrix[ends[1], ends[0]] -= 1.0 / item.value
    return matrix


def least_real_part(netlist, network, f_max, points=SWEEP_POINTS):
    """Least eigenvalue of Re Y at the ports over f_max/1e6 to 10 f_max, at DC and at f_max, with its
    frequency, and the round-off floor -n eps ||G||_2 of the written netlist's own nodal conductance,
    whose solve every port admittance goes through."""
    admittance = SuperNodeAdmittance(network, network.ports)
    frequencies = np.unique(np.concatenate([[0.0, f_max], np.geomspace(f_max / 1e6, 10 * f_max, points)]))
    least, where = min((float(la.eigvalsh(admittance.matrix(2j * np.pi * frequency).real)[0]), frequency)
                       for frequency in frequencies)
    return least, float(where), round_off_floor(resistor_conductance(netlist, network))


def measure(case_path, reduced_path, folder, spef_path=None, liberty=None, parts=PARTS, edge=None):
    """The figures of one case: its network rows (poles, admittance error, least eigenvalue, and for RC
    cases the invariants and SPEF) and, with inductance, its transient, with the case's stimulus edge or
    edge where given."""
    try:
        f_max = stated_f_max(case_path)
    except (OSError, ReductionError) as error:
        raise BenchError(f"{case_path}: {error}") from None
    if f_max is None:
        raise BenchError(f"{case_path}: the case states no f_max")
    full_netlist, full = case_network(case_path)
    reduced_netlist, reduced = case_network(reduced_path, passive=False)
    if reduced_netlist.ports != full_netlist.ports:
        raise BenchError(f"{reduced_path}: ports {' '.join(reduced_netlist.ports)} differ from the case's "
                         f"{' '.join(full_netlist.ports)}")
    result = {"f_max": f_max, "counts": (full_netlist.counts(), reduced_netlist.counts())}
    if "transient" in parts and full.has_inductance:
        # a run that stops, as one whose response grows does, leaves its row without a figure
        try:
            result["transient"] = playback.playback(case_path, reduced_path, folder, edge=edge)
        except playback.PlaybackError as error:
            result["transient_failure"] = str(error)
    if "network" not in parts:
        return result

    frequencies = sweep_frequencies(f_max)
    errors = admittance_errors(full, reduced, frequencies)
    poles = pencil_poles(reduced)
    unstable = right_half_plane(poles)
    least, where, floor = least_real_part(reduced_netlist, reduced, f_max)
    result.update({
        "poles": len(poles),
        "rhp_poles": len(unstable),
        "fastest_rhp_pole": float(unstable.real.max()) if len(unstable) else None,
        "admittance_error_pct": 100 * max(errors),
        "worst_frequency": float(frequencies[int(np.argmax(errors))]),
        "least_eigenvalue": least,
        "least_frequency": where,
        "floor": floor,
    })
    if not full.has_inductance:
        try:
            result["invariants"] = invariants.measure(case_path, reduced_path, Path(folder) / "invariants")
        except invariants.BenchError as error:
            raise BenchError(str(error)) from None
    if spef_path is not None:
        try:
            header = spef.read_header(case_path)
            result["annotation"] = sta.read_in_opensta(liberty, Path(case_path).with_suffix(".v"),
                                                       f"{full_netlist.name}_top", spef_path, Path(folder) / "sta",
                                                       nets=list(header["nets"]))
        except spef.SpefError as error:
            raise BenchError(str(error)) from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--case", default="tests/cases/{case}.spice")
    parser.add_argument("--reduced", default="build/reduced/{case}.spice")
    parser.add_argument("--spef", help="written SPEF of each case, read in OpenSTA (e.g. build/spef/{case}.spef)")
    parser.add_argument("--liberty", default="build/lib/fewer_nodes__tt_025C_1v80.lib")
    parser.add_argument("--work", help="run folder (default: a fresh temporary folder)")
    parser.add_argument("--parts", choices=("all", *PARTS), default="all",
                        help="the network rows, the transient row, or both")
    parser.add_argument("--edge", type=float,
                        help="stimulus edge in seconds, 0 to 100 percent, in place of the one the case states")
    arguments = parser.parse_args(argv)
    parts = PARTS if arguments.parts == "all" else (arguments.parts,)
    work = Path(arguments.work or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="nets-"))
    failed = False
    for case in arguments.cases:
        try:
            case_path = arguments.case.format(case=case)
            spef_path = arguments.spef.format(case=case) if arguments.spef and has_header(case_path) else None
            result = measure(case_path, arguments.reduced.format(case=case), work / case, spef_path, arguments.liberty,
                             parts, arguments.edge)
        except (BenchError, SimulationError, spice.NetlistError, nets.NetworkError, playback.PlaybackError) as error:
            print(f"nets: {case}: {error}", file=sys.stderr)
            failed = True
            continue
        before, after = result["counts"]
        print(f"# {case}: f_max {result['f_max']:.3g} Hz, elements {before['elements']} -> {after['elements']}, "
              f"nodes {before['nodes']} -> {after['nodes']}")
        if "poles" in result:
            print(f"# {case}: {result['poles']} poles, worst admittance error at {result['worst_frequency']:.3g} Hz")
            print(f"rhp_poles_{case} = {result['rhp_poles']}")
            print(f"admittance_error_pct_{case} = {result['admittance_error_pct']:.6f}")
            print(f"# {case}: least eigenvalue of Re Y {result['least_eigenvalue']:.4e} S at "
                  f"{result['least_frequency']:.4g} Hz, round-off floor {result['floor']:.4e} S")
            print(f"least_eigenvalue_floors_{case} = {result['least_eigenvalue'] / abs(result['floor']):.6f}")
        if "invariants" in result:
            checked = result["invariants"]
            print(f"dc_conductance_error_{case} = {checked['dc_conductance_error']:.6e}")
            print(f"grounded_capacitance_error_{case} = {checked['grounded_capacitance_error']:.6e}")
            print(f"element_ratio_{case} = {checked['element_ratio']:.6f}")
            print(f"node_ratio_{case} = {checked['node_ratio']:.6f}")
        if "annotation" in result:
            counts = result["annotation"]
            # read_in_opensta raises on a warning or on any case net it finds not annotated
            print(f"# {case}: OpenSTA read the SPEF with no warning and annotated all {counts['case_nets']} of the "
                  f"case's nets; it lists {counts['unannotated']} unannotated drivers off them")
            print(f"spef_unannotated_nets_{case} = 0")
        if "transient" in result:
            transient = result["transient"]
            print(f"# {case}: stimulus edge {transient.edge:.4g} s, full peak {transient.peak_volts:.6f} V, "
                  f"worst difference {transient.difference_volts:.6f} V at {transient.difference_time:.4g} s, "
                  f"{transient.samples} samples")
            print(f"transient_error_pct_{case} = {transient.error_percent:.6f}")
            for pair in transient.observed:
                print(f"# {case}: {pair.label}: full peak {pair.peak_volts:.6f} V, worst difference "
                      f"{pair.difference_volts:.6f} V at {pair.difference_time:.4g} s, {pair.own_percent():.4f} percent "
                      "of its own peak")
            print(f"transient_own_peak_pct_{case} = {max(pair.own_percent() for pair in transient.observed):.6f}")
        if "transient_failure" in result:
            print(f"# {case}: no transient figure, the run failed: {result['transient_failure']}")
            print(f"nets: {case}: transient: {result['transient_failure']}", file=sys.stderr)
            failed = True
    print(cost(f"{len(arguments.cases)} cases"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
