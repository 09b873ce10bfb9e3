#!/usr/bin/env python3
# =============================================================================
# blas_late.py : script that sets its BLAS thread after numpy loads
# =============================================================================
import os

import numpy as np

os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"

if __name__ == "__main__":
    print(np.zeros(1))
