import os

# Ask for one BLAS thread before numpy loads. numpy otherwise starts a thread per core at
# import, which costs more than these small fits and crowds the simulations running beside them.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
