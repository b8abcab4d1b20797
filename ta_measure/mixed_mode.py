# ==============================================================================
# mixed_mode.py  Mixed-mode S-parameters of a differential 4-port
# ==============================================================================
import numpy as np

from .spice_data import DataError

# Ports 1 = inp, 2 = inn, 3 = outp, 4 = outn; rows d1, d2, c1, c2.
M = np.array([[1, -1, 0, 0],
              [0, 0, 1, -1],
              [1, 1, 0, 0],
              [0, 0, 1, 1]]) / np.sqrt(2)


def single_ended(vectors):
    """Stack s_1_1 ... s_4_4 from read_wrdata into an (N, 4, 4) array."""
    names = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DataError(f"missing S-parameters: {', '.join(missing)}")
    stack = np.array([np.asarray(vectors[name], dtype=complex) for name in names])
    return stack.T.reshape(-1, 4, 4)


def mixed_mode(s):
    """Return Sdd, Sdc, Scd, Scc, each (N, 2, 2), from an (N, 4, 4) array."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4):
        raise DataError(f"single-ended S must be (N, 4, 4), got {s.shape}")
    if not np.all(np.isfinite(s)):
        raise DataError("single-ended S holds nan or inf")
    smm = M @ s @ np.linalg.inv(M)
    return smm[:, :2, :2], smm[:, :2, 2:], smm[:, 2:, :2], smm[:, 2:, 2:]
