"""BROSCA: models, benches and measurements of the receive-power monitor amplifier."""

import os

# One thread for the linear algebra. The scripts run beside ngspice runs, one a core, and a BLAS that spreads
# its threads over busy cores ran the pole fit a hundred times slower.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
