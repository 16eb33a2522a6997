# ============================================================================
# zisabl/cells/and2.py   dual-rail SABL two-input AND
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# Equal-depth tree. Two dummies with their gates at VGND match the junction
# and overlap capacitance of dy and dy_n after extraction: one with both ends
# on dy (dropped by LVS) and one from dy_n to VGND.
DPDN = [
    ("A", "f", "n1"),
    ("A_N", "f", "n2"),
    ("B", "n1", "dy"),
    ("B_N", "n1", "dy_n"),
    ("B", "n2", "dy_n"),
    ("B_N", "n2", "dy_n"),
    ("VGND", "dy", "dy"),
    ("VGND", "dy_n", "VGND"),
]


def function(A, B):
    return bool(A and B)
