# ============================================================================
# tests/cases/dpdn_cells/badgate.py   DPDN with a gate that is no pin
# ============================================================================
INPUTS = {"A": "A_N"}

DPDN = [
    ("A",   "dy",   "f"),
    ("C_N", "dy_n", "f"),
]


def function(A):
    return A == 1
