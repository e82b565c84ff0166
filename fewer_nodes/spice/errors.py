class SimulationError(Exception):
    """An ngspice run that could not start, stopped early or printed less than its deck asks for."""
