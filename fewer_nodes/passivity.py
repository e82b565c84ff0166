"""Passivity test of the reduced model (On Passivity of the Super Node Algorithm, section V)."""

from dataclasses import dataclass

import numpy as np
import scipy.linalg as la

from .admittance import eliminate


@dataclass
class Verdict:
    passive: bool
    reason: str
    least_eigenvalue: float
    floor: float
    frequency: float


def round_off_floor(matrix):
    """-n eps ||G||_2: an eigenvalue down to this counts as non-negative."""
    matrix = np.asarray(matrix)
    if matrix.size == 0:
        return 0.0
    return -matrix.shape[0] * np.finfo(float).eps * la.norm(matrix, 2)


def least_eigenvalue(matrix):
    matrix = np.asarray(matrix)
    if matrix.size == 0:
        return 0.0
    return float(la.eigvalsh((matrix + matrix.T) / 2, subset_by_index=[0, 0])[0])


def element_signs(netlist):
    """Names of elements whose value no passive RC network has."""
    wrong = []
    for item in netlist.elements:
        if item.kind in "RL" and item.value <= 0:
            wrong.append(item.name)
        elif item.kind == "C" and item.value < 0:
            wrong.append(item.name)
    return wrong


def port_admittance(conductance, capacitance, ports, omega):
    """Admittance of the model at its ports, with the other super nodes eliminated."""
    return eliminate(conductance + 1j * omega * capacitance, ports)


def sweep_rc(model, ports, f_max, points=200):
    """Least eigenvalue of Re Y at the ports from f_max/1e6 to 10 f_max, at DC and at f_max."""
    conductance, capacitance = model.matrices()
    frequencies = np.unique(np.concatenate([[0.0, f_max], np.geomspace(f_max / 1e6, 10 * f_max, points)]))
    least, where = min((least_eigenvalue(port_admittance(conductance, capacitance, ports,
                                                         2 * np.pi * frequency).real), frequency)
                       for frequency in frequencies)
    return least, float(where), len(frequencies)


def test_rc(model, netlist, ports, f_max, points=200):
    """An RC model is passive by construction where every element is non-negative; the sweep is for the report."""
    wrong = element_signs(netlist)
    conductance, _ = model.matrices()
    floor = round_off_floor(conductance)
    least, where, count = sweep_rc(model, ports, f_max, points)
    if wrong:
        return Verdict(False, f"elements of the wrong sign: {', '.join(wrong[:5])}", least, floor, where)
    if least < floor:
        return Verdict(False, f"least eigenvalue of Re Y {least:.3e} at {where:.3g} Hz is below the "
                       f"round-off floor {floor:.3e}", least, floor, where)
    return Verdict(True, f"pure RC with non-negative elements; least eigenvalue of Re Y over {count} "
                   f"frequencies is {least:.3e} at {where:.3g} Hz", least, floor, where)
