import os

# one BLAS thread: the fit's small least-squares problems only lose time to more, and the
# machine's cores are shared with other runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
