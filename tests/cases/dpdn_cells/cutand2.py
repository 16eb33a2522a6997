# ============================================================================
# tests/cases/dpdn_cells/cutand2.py   and2 tree with the B_N branch cut
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# device B_N from n1 to dy_n removed
DPDN = [
    ("A",   "f",  "n1"),
    ("A_N", "f",  "n2"),
    ("B",   "n1", "dy"),
    ("B",   "n2", "dy_n"),
    ("B_N", "n2", "dy_n"),
]


def function(A, B):
    return A == 1 and B == 1
