# ============================================================================
# tests/cases/dpdn_cells/and2.py   and2 tree of equal series depth
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

DPDN = [
    ("A",   "f",  "n1"),
    ("A_N", "f",  "n2"),
    ("B",   "n1", "dy"),
    ("B_N", "n1", "dy_n"),
    ("B",   "n2", "dy_n"),
    ("B_N", "n2", "dy_n"),
]


def function(A, B):
    return A == 1 and B == 1
