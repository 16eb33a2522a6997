# ============================================================================
# zisabl/cells/and2.py   dual-rail SABL two-input AND
# ============================================================================
INPUTS = {"A": "A_N", "B": "B_N"}
SIZING = "tail"
DEVICES = "specified"

# ----------------------------------------------------------------------------
# Schematic trial candidates
# ----------------------------------------------------------------------------
TREE = [("A", "dy", "n1"), ("B", "n1", "f"),
        ("A_N", "dy_n", "n1"), ("B_N", "dy_n", "f")]
EQUAL = [("A", "f", "n1"), ("A_N", "f", "n2"),
         ("B", "n1", "dy"), ("B_N", "n1", "dy_n"),
         ("B", "n2", "dy_n"), ("B_N", "n2", "dy_n")]
DUMMY_DY = [("VGND", "dy", "dy")]
TIED = [("A", "f", "n1"), ("A_N", "f", "n2"),
        ("B", "n1", "dy"), ("B_N", "n1", "dy_n"),
        ("VPWR", "n2", "dy_n")]

CANDIDATES = {
    "T": ("series and parallel branch", TREE),
    "E": ("equal-depth tree", EQUAL),
    "TD": ("T, dummy on dy", TREE + DUMMY_DY),
    "ED": ("E, dummy on dy", EQUAL + DUMMY_DY),
    "ED2": ("E, two dummies on dy", EQUAL + DUMMY_DY + DUMMY_DY),
    "V": ("equal depth, n2 held to dy_n by a VPWR gate", TIED),
    "VD": ("V, dummy on dy", TIED + DUMMY_DY),
}
CHOSEN = "ED"

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# ED, with its dummy on dy drawn as two devices from dy to VGND: the same two
# gate edges on dy, and no device with both ends on one net, which Magic
# would extract with the node's whole diffusion on it.
DPDN = EQUAL + [
    ("VGND", "dy", "VGND"),
    ("VGND", "VGND", "dy"),
]


def function(A, B):
    return bool(A and B)
