"""Super node reduction of extracted parasitic networks (On Passivity of the Super Node Algorithm)."""

import os

# one thread a run, so that parallel runs do not fight over the cores
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

__version__ = "0.1.0"
