# ============================================================================
# zisabl/cells/and2.py   dual-rail SABL two-input AND
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# Equal-depth tree. The tied dummy on dy (gate at VGND) gives dy the same
# drain area as dy_n and is dropped by LVS.
DPDN = [
    ("A", "f", "n1"),
    ("A_N", "f", "n2"),
    ("B", "n1", "dy"),
    ("B_N", "n1", "dy_n"),
    ("B", "n2", "dy_n"),
    ("B_N", "n2", "dy_n"),
    ("VGND", "dy", "dy"),
]


def function(A, B):
    return bool(A and B)
