# ============================================================================
# tests/cases/dpdn_cells/buf.py   buffer DPDN, no internal nodes
# ============================================================================
INPUTS = {"A": "A_N"}

DPDN = [
    ("A",   "dy",   "f"),
    ("A_N", "dy_n", "f"),
]


def function(A):
    return A == 1
