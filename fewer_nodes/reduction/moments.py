"""Elmore delay and D2M of each sink of a driven net (Alpert, Devgan and Kashyap, "RC Delay Metrics for
Performance Optimization", IEEE Transactions on Computer-Aided Design, 2001).

The driver of the net steps from 0 to 1, the drivers of every other net stay at 0, and
every other port is open. With v(s) = v0 + s v1 + s^2 v2 at the free nodes,

    G v0 = -G_d u,   G v1 = -C v0 - C_d u,   G v2 = -C v1

and the sink's moments are m1 = -v1 and m2 = v2, so that the Elmore delay is m1 and
D2M = ln 2 m1^2 / sqrt(m2).
"""

from dataclasses import dataclass

import numpy as np
import scipy.sparse.linalg as sla

from .network import NetworkError


@dataclass
class SinkMoments:
    net: str
    sink: str
    elmore: float
    second: float

    @property
    def d2m(self):
        return float(np.log(2) * self.elmore ** 2 / np.sqrt(self.second))


def driven_moments(network, driver, drivers):
    """m1 and m2 at every node for a unit step on driver, with the other drivers held at 0."""
    if network.has_inductance:
        raise NetworkError(f"{network.name}: moments are taken on RC networks only")
    index = network.index
    for port in drivers:
        if port not in index:
            raise NetworkError(f"{network.name}: the driver {port} is not a node of the network")
    held = [index[port] for port in drivers]
    free = [node for node in range(len(network.nodes)) if node not in set(held)]
    conductance = network.conductance().tocsr()
    capacitance = network.C.tocsr()
    step = np.array([1.0 if port == driver else 0.0 for port in drivers])

    g_free = conductance[free][:, free].tocsc()
    try:
        factor = sla.splu(g_free)
    except RuntimeError:
        raise NetworkError(f"{network.name}: a node has no resistive path to a driver") from None
    c_free = capacitance[free][:, free]
    c_held = capacitance[free][:, held]
    v0 = factor.solve(-(conductance[free][:, held] @ step))
    v1 = factor.solve(-(c_free @ v0) - c_held @ step)
    v2 = factor.solve(-(c_free @ v1))
    first, second = np.zeros(len(network.nodes)), np.zeros(len(network.nodes))
    first[free], second[free] = -v1, v2
    return first, second


def sink_moments(network, nets, pins):
    """SinkMoments of every input pin of every net: nets maps a net to its ports, pins a port to
    (instance, pin, direction), and each net has one output pin, its driver."""
    drivers = {}
    for net, ports in nets.items():
        outputs = [port for port in ports if pins[port][2] == "O"]
        if len(outputs) != 1:
            raise NetworkError(f"{network.name}: net {net} has {len(outputs)} drivers, not one")
        drivers[net] = outputs[0]
    index = network.index
    found = []
    for net, ports in nets.items():
        first, second = driven_moments(network, drivers[net], list(drivers.values()))
        for port in ports:
            if pins[port][2] == "I":
                found.append(SinkMoments(net, port, float(first[index[port]]), float(second[index[port]])))
    return found


def compare(full, reduced):
    """Relative differences of the Elmore delay and D2M of every sink, reduced against full."""
    by_sink = {(item.net, item.sink): item for item in reduced}
    rows = []
    for item in full:
        other = by_sink.get((item.net, item.sink))
        if other is None:
            raise NetworkError(f"sink {item.sink} of net {item.net} is missing from the reduced network")
        rows.append({"net": item.net, "sink": item.sink, "elmore_full": item.elmore, "elmore_reduced": other.elmore,
                     "d2m_full": item.d2m, "d2m_reduced": other.d2m,
                     "elmore_error": (other.elmore - item.elmore) / item.elmore,
                     "d2m_error": (other.d2m - item.d2m) / item.d2m})
    return rows
