# ============================================================================
# zisabl/cells/xnor2.py   dual-rail SABL two-input XNOR
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}
SIZING = "tail"
DEVICES = "specified"

# ----------------------------------------------------------------------------
# Schematic trial candidates
# ----------------------------------------------------------------------------
A_FOOT = [("A", "f", "n1"), ("B", "n1", "dy"), ("B_N", "n1", "dy_n"),
          ("A_N", "f", "n2"), ("B_N", "n2", "dy"), ("B", "n2", "dy_n")]

# dummies of the hd drawing: one in each B stretch between the top nodes,
# and one from dy to VGND
BRIDGES = [("VGND", "dy_n", "dy"), ("VGND", "dy_n", "dy")]
DUMMY_DY = [("VGND", "dy", "VGND")]

# B at the footer is the same network with A and B exchanged, and its trials
# read the same to 0.01 points, so it is not listed.
CANDIDATES = {
    "X": ("A at the footer, B at the top nodes", A_FOOT),
    "XL": ("X with the dummies of the hd drawing", A_FOOT + BRIDGES + DUMMY_DY),
}
CHOSEN = "X"

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# X as it stands. Each top node already has two DPDN gate edges, so the
# drawing needs no dummy.
DPDN = A_FOOT


def function(A, B):
    return A == B
