# ---------------------------------------------------------------------------
# __init__.py   command benches shared by signoff and the sizing study
# ---------------------------------------------------------------------------

import os

# One thread for numpy's linear algebra too, as for every ngspice run; its default pool
# spins a thread per core while the bench imports it.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
