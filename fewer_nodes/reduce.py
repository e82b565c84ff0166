"""The reduce stage: read, assemble, choose super nodes, model, test and realise one network."""

import time
from pathlib import Path

import numpy as np

from . import foster, netlist as spice, network as nets, passivity, report as reports, supernodes
from .admittance import SuperNodeAdmittance
from .model import reduce_rc

CELL_F_MAX = 100e9
CELL_DATUM = "VNB"
SWEEP_POINTS = 20


class ReductionError(Exception):
    pass


def cell_datum(netlist):
    names = set(netlist.nodes())
    if any(name in names for name in nets.DATUMS):
        return None
    return CELL_DATUM if CELL_DATUM in names else None


def relative_error(value, exact):
    value, exact = np.asarray(value), np.asarray(exact)
    scale = np.maximum(np.abs(exact), np.finfo(float).tiny)
    errors = np.where(exact == value, 0.0, np.abs(value - exact) / scale)
    return float(errors.max()) if errors.size else 0.0


def reduce_netlist(path, f_max=CELL_F_MAX, datum=None, subckt=None, command="fewer-nodes reduce"):
    """Reduce one netlist; returns the reduced netlist and its report, and writes nothing."""
    started = time.perf_counter()
    try:
        original = spice.read_netlist(path, subckt)
        datum = datum or cell_datum(original)
        network = nets.assemble(original, datum)
    except (spice.NetlistError, nets.NetworkError) as error:
        raise ReductionError(str(error)) from None

    full = SuperNodeAdmittance(network, network.ports)
    frequencies = np.geomspace(f_max / 1e3, f_max, SWEEP_POINTS)
    exact = [full.matrix(2j * np.pi * frequency) for frequency in frequencies]

    def errors_of(model):
        conductance, capacitance = model.matrices()
        position = {node: place for place, node in enumerate(model.nodes)}
        ports = [position[port] for port in network.ports]
        return reports.admittance_error(
            lambda index: exact[index],
            lambda index: passivity.port_admittance(conductance, capacitance, ports,
                                                    2 * np.pi * frequencies[index]),
            range(len(frequencies)))

    try:
        chosen = supernodes.refine(network, f_max, lambda choice: max(errors_of(reduce_rc(network, choice.nodes))),
                                   frequencies)
        model = reduce_rc(network, chosen.nodes)
    except nets.NetworkError as error:
        raise ReductionError(str(error)) from None

    reduced = foster.realise_rc(model, original)
    position = {node: place for place, node in enumerate(model.nodes)}
    ports = [position[port] for port in network.ports]
    verdict = passivity.test_rc(model, reduced, ports, f_max)
    if not verdict.passive:
        raise ReductionError(f"{original.name}: the reduced model is not passive: {verdict.reason}")

    conductance, capacitance = model.matrices()
    errors = errors_of(model)
    report = {
        "name": original.name,
        "source": str(path),
        "command": command,
        "f_max": f_max,
        "datum": network.datum,
        "counts": {"full": original.counts(), "reduced": reduced.counts()},
        "super_nodes": {reason: chosen.count(reason)
                        for reason in ("port", "datum net", "named", "island rule", "admittance error", "fill rule")},
        "promotion_passes": chosen.promotion_passes,
        "islands": {"eliminated": len(chosen.islands),
                    "slowest_pole_rad_s": min((pole for _, pole in chosen.islands), default=None),
                    "limit_rad_s": chosen.omega_limit},
        "passivity": {"passive": verdict.passive, "reason": verdict.reason,
                      "least_eigenvalue": verdict.least_eigenvalue, "floor": verdict.floor,
                      "frequency": verdict.frequency},
        "moments": {"dc_conductance": relative_error(np.diag(conductance), np.diag(model.y0)),
                    "grounded_capacitance": relative_error(capacitance.sum(axis=1), model.y1.sum(axis=1))},
        "admittance_error": {"frequency": frequencies.tolist(), "error": errors},
        "seconds": round(time.perf_counter() - started, 3),
    }
    if report["islands"]["slowest_pole_rad_s"] == np.inf:
        report["islands"]["slowest_pole_rad_s"] = None
    return reduced, report


def write(reduced, report, build="build"):
    build = Path(build)
    spice.write_subckt(build / "reduced" / f"{reduced.name}.spice", reduced,
                       header=[f"written by fewer-nodes reduce from {report['source']}, f_max {report['f_max']:.3g} Hz"])
    reports.write(report, build / "reports")
