# ============================================================================
# zisabl/cells/xnor2.py   dual-rail SABL two-input XNOR
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}

# ----------------------------------------------------------------------------
# Schematic trial candidates
# ----------------------------------------------------------------------------
A_FOOT = [("A", "f", "n1"), ("B", "n1", "dy"), ("B_N", "n1", "dy_n"),
          ("A_N", "f", "n2"), ("B_N", "n2", "dy"), ("B", "n2", "dy_n")]
B_FOOT = [("B", "f", "n1"), ("A", "n1", "dy"), ("A_N", "n1", "dy_n"),
          ("B_N", "f", "n2"), ("A_N", "n2", "dy"), ("A", "n2", "dy_n")]

# dummies of the drawn cell: one in each B stretch between the top nodes,
# and one from dy to VGND
BRIDGES = [("VGND", "dy_n", "dy"), ("VGND", "dy_n", "dy")]
DUMMY_DY = [("VGND", "dy", "VGND")]

CANDIDATES = {
    "X": ("A at the footer, B at the top nodes", A_FOOT),
    "XB": ("B at the footer, A at the top nodes", B_FOOT),
    "XL": ("X with the drawn dummies", A_FOOT + BRIDGES + DUMMY_DY),
}
CHOSEN = "X"

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
DPDN = A_FOOT + BRIDGES + DUMMY_DY


def function(A, B):
    return A == B
