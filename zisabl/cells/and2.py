# ============================================================================
# zisabl/cells/and2.py   dual-rail SABL two-input AND
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# Equal-depth tree. Two dummies from dy to VGND, gates at VGND, give dy
# and dy_n the same number of contacts and gate edges after extraction.
DPDN = [
    ("A", "f", "n1"),
    ("A_N", "f", "n2"),
    ("B", "n1", "dy"),
    ("B_N", "n1", "dy_n"),
    ("B", "n2", "dy_n"),
    ("B_N", "n2", "dy_n"),
    ("VGND", "dy", "VGND"),
    ("VGND", "VGND", "dy"),
]


def function(A, B):
    return bool(A and B)
