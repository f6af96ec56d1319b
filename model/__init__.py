# ==============================================================================
# __init__.py   INTAC error and noise model
# ==============================================================================

import os

# one core for the model, as for every ngspice run
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
