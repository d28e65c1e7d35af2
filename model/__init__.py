# ----------------------------------------------------------------------------
# __init__.py  cycle-by-cycle model of the converter
# ----------------------------------------------------------------------------
import os

# The matrices are 10 by 10; a threaded BLAS spends 100 times longer waking
# its threads than computing, and the benches run eight at once.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
