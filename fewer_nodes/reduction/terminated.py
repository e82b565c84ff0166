"""Terminated responses of a port admittance: the scattering matrix with a 50 ohm reference, and the response
of the circuit that a case's bench puts on its ports."""

import numpy as np

from ..spice.bench import BenchError

REFERENCE_OHMS = 50.0
# an entry of S is held to a share of its own size, or of the largest entry of its row where it is smaller
ROW_FLOOR = 0.01


def scattering(admittance, reference=REFERENCE_OHMS):
    """S = (I + Z0 Y)^-1 (I - Z0 Y)."""
    identity = np.eye(admittance.shape[0])
    return np.linalg.solve(identity + reference * admittance, identity - reference * admittance)


def scattering_error(exact, model, reference=REFERENCE_OHMS):
    """Worst |S_model - S| of an entry over max(|S| of that entry, ROW_FLOOR times its row's largest)."""
    wanted, found = scattering(exact, reference), scattering(model, reference)
    scale = np.maximum(np.abs(wanted), ROW_FLOOR * np.abs(wanted).max(axis=1, keepdims=True))
    scale = np.where(scale > 0, scale, np.inf)
    return float(np.max(np.abs(found - wanted) / scale))


def response(admittance, ports, bench):
    """Voltage of each observed pair for 1 V behind the source resistance, from the port admittance."""
    position = {port: index for index, port in enumerate(ports)}
    matrix = np.array(admittance, dtype=complex)
    current = np.zeros(len(ports), dtype=complex)
    for first, second, ohms in bench.loads:
        stamp(matrix, position[first], position.get(second), 1.0 / ohms)
    port, ohms = bench.source
    stamp(matrix, position[port], None, 1.0 / ohms)
    current[position[port]] = 1.0 / ohms
    voltages = np.linalg.solve(matrix, current)
    return np.array([voltages[position[first]] - (voltages[position[second]] if second else 0.0)
                     for first, second in bench.observed])


def stamp(matrix, first, second, conductance):
    matrix[first, first] += conductance
    if second is not None:
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance


def response_error(exact, model):
    """Worst |H_model - H| over the sweep of each observed pair, over that pair's own peak |H| in the sweep;
    both are [frequency, pair] arrays."""
    exact, model = np.asarray(exact), np.asarray(model)
    peaks = np.abs(exact).max(axis=0)
    if not np.all(peaks > 0):
        raise BenchError("an observed pair has no response in the band")
    return float((np.abs(model - exact).max(axis=0) / peaks).max())
