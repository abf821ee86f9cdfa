"""One BLAS thread a process under the tests, as in the build."""

import numpy as np


def thread_count():
    for line in open("/proc/self/status"):
        if line.startswith("Threads:"):
            return int(line.split()[1])
    raise AssertionError("/proc/self/status has no Threads line")


def test_blas_runs_in_one_thread():
    matrix = np.ones((400, 400))
    matrix @ matrix
    assert thread_count() == 1
