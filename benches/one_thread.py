"""One thread a run: the BLAS libraries' thread counts set to 1 in this process's environment,
before numpy loads.

numpy's OpenBLAS reads OPENBLAS_NUM_THREADS (OMP_NUM_THREADS and MKL_NUM_THREADS for other
builds) once, when numpy is first imported; set after that (as benches/ngspice_shared.py did when
it loaded ngspice's library) the variable changes nothing in the process. So every bench entry
point that runs ngspice's shared library in its own process (benches/lane.py, benches/slicer_offset.py,
benches/mismatch_lane.py) imports this module before anything that imports numpy; its side
processes (benches/jobs.py, the trim's co-simulation under cocotb, ngspice's batch runs) inherit
the environment. Under signoff the bench's environment already holds OPENBLAS_NUM_THREADS=1 and
OMP_NUM_THREADS=1; a run outside it (--dev) did not. benches/ngspice_shared.py reads the count
back (blas_threads) and refuses to start the library unless it is 1.
"""

import ctypes
import os
import re
import sys

BLAS_THREAD_VARIABLES = ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS")
# numpy's OpenBLAS (the scipy-openblas build numpy's wheels bundle, or a plain OpenBLAS): its thread count
GET_NUM_THREADS = ("scipy_openblas_get_num_threads64_", "scipy_openblas_get_num_threads", "openblas_get_num_threads64_",
                   "openblas_get_num_threads")

for _name in BLAS_THREAD_VARIABLES:
    os.environ[_name] = "1"


def blas_threads():
    """The thread count of the OpenBLAS that numpy loaded in this process, read from the library
    itself (its get_num_threads); None when numpy is not loaded. RuntimeError when numpy is loaded
    but no OpenBLAS with such a function is among the process's libraries (the count cannot be read)."""
    if "numpy" not in sys.modules:
        return None
    with open("/proc/self/maps") as maps:
        paths = sorted(set(re.findall(r"(/\S*openblas\S*\.so\S*)", maps.read())))
    for path in paths:
        library = ctypes.CDLL(path)
        for name in GET_NUM_THREADS:
            function = getattr(library, name, None)
            if function is not None:
                function.restype = ctypes.c_int
                return int(function())
    raise RuntimeError(f"numpy is loaded but no OpenBLAS thread count can be read (libraries {paths})")
