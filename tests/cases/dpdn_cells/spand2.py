# ============================================================================
# tests/cases/dpdn_cells/spand2.py   series-parallel and2, n1 floats at A=0 B=0
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

DPDN = [
    ("A",   "dy",   "n1"),
    ("B",   "n1",   "f"),
    ("A_N", "dy_n", "f"),
    ("B_N", "dy_n", "f"),
]


def function(A, B):
    return A == 1 and B == 1
