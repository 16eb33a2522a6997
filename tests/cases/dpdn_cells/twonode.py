# ============================================================================
# tests/cases/dpdn_cells/twonode.py   and2 with two nodes floating apart
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# n1 floats at A=0 B=0, n2 (between two A_N devices) whenever A=1
DPDN = [
    ("A",   "dy",   "n1"),
    ("B",   "n1",   "f"),
    ("A_N", "dy_n", "n2"),
    ("A_N", "n2",   "f"),
    ("B_N", "dy_n", "f"),
]


def function(A, B):
    return A == 1 and B == 1
