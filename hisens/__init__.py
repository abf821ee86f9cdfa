"""Hisens: white-box current source models of sky130 cells, their playback and Liberty."""

import os

# One BLAS thread a process: the build runs one worker a core, and the
# threaded charge integration spent ten times the CPU for a third less wall time.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
