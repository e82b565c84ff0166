"""The reduce stage: read, assemble, choose super nodes, model, test and realise one network."""

import copy
import functools
import re
import tempfile
import time
from pathlib import Path

import numpy as np

from ..spice import netlist as spice
from ..spice import ngspice as ngspice_runner
from ..spice.bench import BenchError, read_bench
from . import enforcement, fit as fits, foster, moments, network as nets, passivity, prima
from . import report as reports, spef, supernodes, terminated
from .admittance import SuperNodeAdmittance, eliminate
from .model import reduce_rc, reduce_rlc

CELL_F_MAX = 100e9
CELL_DATUM = "VNB"
SWEEP_POINTS = 20
PRIMA_STATES = 200
STATED_F_MAX = re.compile(r"^\*\s*f_max\s*=\s*(\S+)\s*Hz\b")
F_MAX_LINE = re.compile(r"^\*\s*f_max\s*=")
STATED_FIT = re.compile(r"^\*\s*fit\s*=")
STATED_FIT_FORM = re.compile(r"^\*\s*fit\s*=\s*(\d+)\s+poles\s+at\s+(.+?)\s+rad/s\s*$")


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


def stated_f_max(path, lines=None):
    """The f_max that a case file states in its '* f_max = 1e9 Hz' line, or None."""
    found = []
    lines = Path(path).read_text().splitlines() if lines is None else lines
    for number, line in enumerate(lines, 1):
        if not F_MAX_LINE.match(line.strip()):
            continue
        match = STATED_F_MAX.match(line.strip())
        try:
            value = float(match.group(1)) if match else None
        except ValueError:
            value = None
        if value is None:
            raise ReductionError(f"{path}:{number}: the f_max line {line.strip()!r} is not '* f_max = VALUE Hz'")
        if not value > 0:
            raise ReductionError(f"{path}:{number}: the stated f_max {value:g} Hz is not positive")
        found.append((number, value))
    if len(found) > 1:
        raise ReductionError(f"{path}:{found[1][0]}: f_max is stated {len(found)} times")
    return found[0][1] if found else None


def case_header(path, f_max=None):
    """f_max, and the nets and pins of a case, read from the header before the netlist is read.

    A netlist without devices is a case, which must state its f_max, and also its nets and pins where it
    has no inductance, because its SPEF needs them. A cell's parasitics take CELL_F_MAX unless told.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReductionError(f"{path}: cannot read the netlist ({error.strerror})") from None
    stated = stated_f_max(path, lines)
    # the first line is the title, and an element's kind is its first letter
    kinds = {line.lstrip()[:1].upper() for line in lines[1:]}
    if kinds & set(spice.DEVICE_KINDS):
        return f_max or stated or CELL_F_MAX, None
    if stated is None:
        start = next((number for number, line in enumerate(lines, 1) if line.lower().startswith(".subckt")), 1)
        raise ReductionError(f"{path}:{start}: a netlist without devices is a case, and a case states its f_max "
                             "in a '* f_max = VALUE Hz' line before its .subckt")
    if "L" in kinds and not has_header(path):
        return f_max or stated, None
    try:
        return f_max or stated, spef.read_header(path)
    except spef.SpefError as error:
        raise ReductionError(str(error)) from None


def stated_fit(path):
    """The (order, match points in rad/s) that a case file states in its '* fit = 6 poles at 1e3 ... rad/s'
    line, or None."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not STATED_FIT.match(line.strip()):
            continue
        match = STATED_FIT_FORM.match(line.strip())
        if not match:
            raise ReductionError(f"{path}: the fit line {line.strip()!r} is not '* fit = N poles at W ... rad/s'")
        try:
            points = [float(word) for word in match.group(2).split()]
        except ValueError:
            raise ReductionError(f"{path}: the fit line {line.strip()!r} has a point that is not a number") from None
        if not all(point > 0 for point in points):
            raise ReductionError(f"{path}: the fit line's match points must all be positive, on the negative "
                                 "real axis as magnitudes")
        found.append((int(match.group(1)), points))
    if len(found) > 1:
        raise ReductionError(f"{path}: the fit is stated {len(found)} times")
    return found[0] if found else None


def reduce_netlist(path, f_max=None, datum=None, subckt=None, command="fewer-nodes reduce", kept=None):
    """Reduce one netlist; returns the reduced netlist and its report, and writes nothing.

    kept, a dict where given, receives the network, the model and, with inductance, the fit.
    """
    started = time.perf_counter()
    try:
        f_max, header = case_header(path, f_max)
        original = spice.read_netlist(path, subckt)
        datum = datum or cell_datum(original)
        network = nets.assemble(original, datum)
    except (spice.NetlistError, nets.NetworkError) as error:
        raise ReductionError(str(error)) from None

    stated = stated_fit(path)
    if stated is not None and not network.has_inductance:
        raise ReductionError(f"{path}: a fit is stated, but the network has no inductance to fit")
    try:
        bench = read_bench(path, network.ports)
    except BenchError as error:
        raise ReductionError(str(error)) from None
    sweep = Sweep(network, f_max, bench)
    frequencies, errors_of = sweep.frequencies, sweep.errors
    reduce_kind = (functools.partial(reduce_inductive, stated=stated, sweep=sweep) if network.has_inductance
                   else reduce_resistive)
    kept = {} if kept is None else kept
    kept["network"] = network
    try:
        reduced, report = reduce_kind(original, network, f_max, frequencies, errors_of, kept)
    except nets.NetworkError as error:
        raise ReductionError(str(error)) from None
    report.update(interconnect(header, original, network, reduced, kept.get("model"), sweep))
    report.update({
        "name": original.name,
        "source": str(path),
        "command": command,
        "f_max": f_max,
        "datum": network.datum,
        "super_nodes_total": len(kept["model"].nodes),
        "counts": {"full": original.counts(), "reduced": reduced.counts(),
                   "network": {"nodes": len(network.nodes), "branches": len(network.branches)}},
        "seconds": round(time.perf_counter() - started, 3),
    })
    return reduced, report


def sweep_frequencies(f_max):
    """The report's frequencies, from f_max/1e3 to f_max."""
    return np.geomspace(f_max / 1e3, f_max, SWEEP_POINTS)


def interconnect(header, original, network, reduced, model, sweep):
    """Moments, SPEF and the PRIMA peer of a case whose header names its nets and pins; a cell gets none."""
    if header is None:
        return {"spef": {"written": False, "reason": "the netlist names no nets or pins, as a cell's parasitics do; "
                                                     "they go to the characteriser with its devices"}}
    extras = {}
    try:
        extras["spef_text"] = spef.write_spef(reduced, header, f"{original.name}_top")
        extras["spef"] = {"written": True}
    except spef.SpefError as error:
        extras["spef"] = {"written": False, "reason": str(error)}
    if network.has_inductance:
        extras["prima"] = {"compared": False, "reason": "the PRIMA peer is built for RC networks"}
        return extras

    reduced_network = nets.assemble(reduced, network.datum, ports=list(network.ports))
    rows = moments.compare(moments.sink_moments(network, header["nets"], header["pins"]),
                           moments.sink_moments(reduced_network, header["nets"], header["pins"]))
    extras["sinks"] = rows

    # PRIMA's states are dense, so a model of thousands of super nodes is met at a capped order
    natural = max(len(model.nodes) - len(network.ports), 1)
    peer = prima.reduce_prima(network, min(natural, PRIMA_STATES), sweep.frequencies[-1])
    peer_netlist = prima.realise(peer, original.name, list(network.ports))
    extras["prima"] = {"compared": True, "order": peer.order, "capped": natural > PRIMA_STATES,
                       "elements": peer_netlist.counts()["elements"],
                       "error": sweep.errors(peer.matrix, list(network.ports)),
                       "seconds_ngspice": ngspice_seconds(peer_netlist, sweep.frequencies),
                       "seconds_ngspice_super_nodes": ngspice_seconds(reduced, sweep.frequencies)}
    extras["prima_netlist"] = peer_netlist
    return extras


def ngspice_seconds(netlist, frequencies):
    """Wall time of one ngspice AC run of a written netlist over the sweep, every port driven at once."""
    with tempfile.TemporaryDirectory(prefix="fewer-nodes-") as folder:
        folder = Path(folder)
        spice.write_subckt(folder / "model.spice", netlist)
        ports = " ".join(f"p{index}" for index in range(len(netlist.ports)))
        deck = "\n".join([f"* ac run of {netlist.name}", f".include {folder / 'model.spice'}",
                          f"x1 {ports} {netlist.name}",
                          *(f"v{index} p{index} 0 dc 0 ac 1" for index in range(len(netlist.ports))),
                          ".control", f"ac dec 20 {frequencies[0]:.6g} {frequencies[-1]:.6g}",
                          f'echo "{ngspice_runner.END_OF_POINTS}"', ".endc", ".end", ""])
        started = time.perf_counter()
        ngspice_runner.run(ngspice_runner.Run(f"ac run of {netlist.name}", folder / "run", deck))
        return round(time.perf_counter() - started, 3)


def has_header(path):
    return any(line.startswith("* net ") for line in Path(path).read_text().splitlines())


class Sweep:
    """The full network's port admittance at SWEEP_POINTS frequencies from f_max/1e3 to f_max, to measure models
    against, and the responses of the bench that the case states, if any."""

    def __init__(self, network, f_max, bench=None):
        self.ports = list(network.ports)
        self.frequencies = sweep_frequencies(f_max)
        full = SuperNodeAdmittance(network, network.ports)
        self.exact = [full.matrix(2j * np.pi * frequency) for frequency in self.frequencies]
        self.bench = bench
        if bench is not None:
            self.responses = [terminated.response(exact, self.ports, bench) for exact in self.exact]

    def models(self, matrix_at, nodes):
        position = {node: place for place, node in enumerate(nodes)}
        ports = [position[port] for port in self.ports]
        return [eliminate(matrix_at(2j * np.pi * frequency), ports) for frequency in self.frequencies]

    def errors(self, matrix_at, nodes, models=None):
        """Port-admittance error at every frequency of a model given as its nodal Y(s) over nodes."""
        models = self.models(matrix_at, nodes) if models is None else models
        return reports.admittance_error(lambda index: self.exact[index], lambda index: models[index],
                                        range(len(self.frequencies)))

    def terminated(self, matrix_at, nodes, models=None):
        """The worst scattering-entry error over the sweep, and the bench's response error (None without a
        bench), each as a share of its own bound's scale."""
        models = self.models(matrix_at, nodes) if models is None else models
        scattering = max(terminated.scattering_error(exact, model) for exact, model in zip(self.exact, models))
        if self.bench is None:
            return scattering, None
        found = [terminated.response(model, self.ports, self.bench) for model in models]
        return scattering, terminated.response_error(self.responses, found)

    def rlc_error(self, matrix_at, nodes):
        """The error that promotion and the choice of m meet for an RLC network: the worst of the
        port-admittance error, the scattering error and the bench's response error, each over its own scale."""
        models = self.models(matrix_at, nodes)
        scattering, bench = self.terminated(matrix_at, nodes, models)
        return max(max(self.errors(matrix_at, nodes, models)), scattering, 0.0 if bench is None else bench)


def reduce_resistive(original, network, f_max, frequencies, errors_of, kept):
    def rc_errors(model):
        conductance, capacitance = model.sparse_matrices()
        return errors_of(lambda s: conductance + s * capacitance, model.nodes)

    chosen = supernodes.refine(network, f_max, lambda choice: max(rc_errors(reduce_rc(network, choice.nodes))),
                               frequencies)
    model = reduce_rc(network, chosen.nodes)
    kept["model"] = model
    reduced = foster.realise_rc(model, original)
    position = {node: place for place, node in enumerate(model.nodes)}
    ports = [position[port] for port in network.ports]
    verdict = passivity.test_rc(model, reduced, ports, f_max)
    if not verdict.passive:
        raise ReductionError(f"{original.name}: the reduced model is not passive: {verdict.reason}")

    conductance, capacitance = model.sparse_matrices()
    report = {
        "super_nodes": {reason: chosen.count(reason)
                        for reason in ("port", "datum net", "named", "island rule", "admittance error", "fill rule")},
        "promotion_passes": chosen.promotion_passes,
        "islands": {"eliminated": len(chosen.islands),
                    "slowest_pole_at_least_rad_s": min((pole for _, pole in chosen.islands), default=None),
                    "limit_rad_s": chosen.omega_limit,
                    "settled": {how: chosen.settled[how] for how in ("fail bound", "pass bound", "eigensolve")}},
        "passivity": {"passive": verdict.passive, "reason": verdict.reason,
                      "least_eigenvalue": verdict.least_eigenvalue, "floor": verdict.floor,
                      "frequency": verdict.frequency},
        "moments": {"dc_conductance": relative_error(conductance.diagonal(), model.y0.diagonal()),
                    "grounded_capacitance": relative_error(np.asarray(capacitance.sum(axis=1)).ravel(),
                                                           np.asarray(model.y1.sum(axis=1)).ravel())},
        "admittance_error": {"frequency": frequencies.tolist(), "error": rc_errors(model)},
    }
    if report["islands"]["slowest_pole_at_least_rad_s"] == np.inf:
        report["islands"]["slowest_pole_at_least_rad_s"] = None
    return reduced, report


def fit_inductive(network, f_max, sweep, stated=None):
    """Super nodes, the model and a passive fit: at each order that meets the admittance limit the small
    arms are dropped, the model is tested and, where it fails, enforced; an order that cannot be made
    passive sends the loop to the next."""
    frequencies = sweep.frequencies
    chosen = supernodes.refine(network, f_max,
                               lambda choice: sweep.rlc_error(reduce_rlc(network, choice.nodes).matrix, choice.nodes),
                               frequencies)
    model = reduce_rlc(network, chosen.nodes)

    def fit_error(fitted):
        return sweep.rlc_error(fitted.matrix, model.nodes)

    def accept(fitted):
        whole = copy.deepcopy(fitted)
        record = {"arms": foster.drop_small_arms(fitted, f_max, frequencies, fit_error, fits.ERROR_LIMIT),
                  "error_after_drops": fit_error(fitted)}
        verdict = passivity.test_fitted(fitted, f_max, model.y0, model.y_c)
        record["test"] = verdict.summary
        if verdict.passive:
            return True, record

        # a drop solves its branch again by least squares, which can leave a passive fit short of it
        if record["arms"]["solved again"] or record["arms"]["folded"]:
            kept = passivity.test_fitted(whole, f_max, model.y0, model.y_c)
            if kept.passive:
                restore(fitted, whole)
                record.update(test=kept.summary, arms_undone=record["arms"],
                              arms={"folded": 0, "solved again": 0, "kept": 0},
                              drops_undone="the fit without its drops is passive")
                return True, record
        try:
            done = enforcement.enforce(fitted, f_max, model.y0, model.y_c)
        except enforcement.EnforcementError as error:
            record["enforcement"] = enforcement_record(error.record)
            record["refused"] = str(error)
            return False, record
        record["enforcement"] = enforcement_record(done)
        record["error_after_enforcement"] = fit_error(fitted)
        if record["error_after_enforcement"] > fits.ERROR_LIMIT:
            record["refused"] = f"enforcement took the error to {record['error_after_enforcement']:.3%}"
            return False, record
        return True, record

    fitted = fits.fit_model(model, f_max, fit_error, accept=accept, stated=stated)
    return chosen, model, fitted


def restore(fitted, whole):
    fitted.d, fitted.e, fitted.c = whole.d, whole.e, whole.c


def enforcement_record(done):
    if done is None:
        return None
    return {"passes": done.passes, "seconds": round(done.seconds, 3), "before": done.before.summary,
            "after": done.after.summary, "history": done.history}


def reduce_inductive(original, network, f_max, frequencies, errors_of, kept, stated=None, sweep=None):
    """Electrical-length rule and promotion, the real-pole fit, small arms dropped, the passivity test
    and enforcement, and Foster arms."""
    chosen, model, fitted = fit_inductive(network, f_max, sweep, stated)
    try:
        scattering, bench = sweep.terminated(fitted.matrix, model.nodes)
    except BenchError as error:
        raise ReductionError(f"{original.name}: {error}") from None
    kept.update(model=model, fit=fitted)
    reduced = foster.realise_rlc(fitted, model.nodes, network.datum, original)
    final = fitted.history[-1]
    verdict = final.get("enforcement", {}) or {}
    verdict = verdict.get("after") if verdict else final["test"]

    fitted_y0, fitted_y1 = fits.nodal(fitted.branches_at_dc()), fits.nodal(fitted.slope_branches())
    report = {
        # a node promoted for the admittance error is promoted here for the worst of the three errors
        "super_nodes": {("model error" if reason == "admittance error" else reason): chosen.count(reason)
                        for reason in ("port", "datum net", "named", "electrical length", "admittance error")},
        "promotion_passes": chosen.promotion_passes,
        "model_error": chosen.error,
        "fit": {"order": fitted.order, "poles_rad_s": fitted.poles.tolist(),
                "distinct_poles": len(fits.distinct_poles(model.poles)), "history": fitted.history,
                "match_points_rad_s": fitted.points.tolist(),
                "arms": {"written": int(np.count_nonzero(np.triu(fitted.c).reshape(fitted.order, -1))),
                         **final["arms"]}},
        "passivity": verdict,
        "moments": {"dc_conductance": relative_error(np.diag(fitted_y0), np.diag(model.y0)),
                    "grounded_capacitance": relative_error(fitted_y1.sum(axis=1), model.y1.sum(axis=1))},
        "admittance_error": {"frequency": frequencies.tolist(), "error": errors_of(fitted.matrix, model.nodes)},
        "terminated": {"scattering_error": scattering, "bench_response_error": bench,
                       "bench": None if sweep.bench is None else {
                           "source": list(sweep.bench.source), "loads": [list(load) for load in sweep.bench.loads],
                           "observed": [list(pair) for pair in sweep.bench.observed]}},
    }
    return reduced, report


def write(reduced, report, build="build"):
    build = Path(build)
    spice.write_subckt(build / "reduced" / f"{reduced.name}.spice", reduced,
                       header=[f"written by fewer-nodes reduce from {report['source']}, f_max {report['f_max']:.3g} Hz"])
    report = dict(report)
    text, peer = report.pop("spef_text", None), report.pop("prima_netlist", None)
    if text is not None:
        (build / "spef").mkdir(parents=True, exist_ok=True)
        (build / "spef" / f"{reduced.name}.spef").write_text(text)
    if peer is not None:
        spice.write_subckt(build / "prima" / f"{reduced.name}.spice", peer,
                           header=[f"PRIMA peer of {report['source']}, written by fewer-nodes reduce"])
    reports.write(report, build / "reports")
