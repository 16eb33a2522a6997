# ============================================================================
# zisabl/cells/ao21.py   dual-rail SABL AND-OR, Y = (A1 & A2) | B1
# ============================================================================
INPUTS = {"A1": "A1_N", "A2": "A2_N", "B1": "B1_N"}

# ----------------------------------------------------------------------------
# Schematic trial candidates
# ----------------------------------------------------------------------------
# The and2 T network on A1 and A2 whose A1 & A2 node is dy, with B1 choosing
# the top node of its other node m.
TREE = [("A1", "dy", "n1"), ("A2", "n1", "f"),
        ("A1_N", "m", "n1"), ("A2_N", "m", "f"),
        ("B1", "m", "dy"), ("B1_N", "m", "dy_n")]

# T with A1_N also from m to f, so that B1 & A1_N & A2 pulls dy down through
# two devices instead of three.
SHORTCUT = TREE + [("A1_N", "m", "f")]

# Equal depth, A1 at the foot and B1 at the top. p1 holds A1 & A2, p2 the
# rest, and each pin gates as many devices as its complement.
EQUAL = [("A1", "f", "n1"), ("A1_N", "f", "n2"),
         ("A2", "n1", "p1"), ("A2_N", "n1", "p2"),
         ("A2", "n2", "p2"), ("A2_N", "n2", "p2"),
         ("B1", "p1", "dy"), ("B1_N", "p1", "dy"),
         ("B1", "p2", "dy"), ("B1_N", "p2", "dy_n")]

# Equal depth, B1 at the foot. dy and dy_n carry three devices each, so no
# dummy is needed.
FULL = [("B1", "f", "n1"), ("B1_N", "f", "n2"),
        ("A1", "n1", "p1"), ("A1_N", "n1", "p1"),
        ("A1", "n2", "p2"), ("A1_N", "n2", "p3"),
        ("A2", "p1", "dy"), ("A2_N", "p1", "dy"),
        ("A2", "p2", "dy"), ("A2_N", "p2", "dy_n"),
        ("A2", "p3", "dy_n"), ("A2_N", "p3", "dy_n")]

# Equal depth, A1 at the foot, B1 next above A1 and A2 next above A1_N, with
# no node shared between branches. Of the equal-depth trees tried, only this
# one evaluated every code at tt, and it still loses code 110 at ss.
SPLIT = [("A1", "f", "n1"), ("A1_N", "f", "n2"),
         ("B1", "n1", "p1"), ("B1_N", "n1", "p2"),
         ("A2", "n2", "p3"), ("A2_N", "n2", "p4"),
         ("A2", "p1", "dy"), ("A2_N", "p1", "dy"),
         ("A2", "p2", "dy"), ("A2_N", "p2", "dy_n"),
         ("B1", "p3", "dy"), ("B1_N", "p3", "dy_n"),
         ("B1", "p4", "dy"), ("B1_N", "p4", "dy_n")]

DUMMY_DY_N = [("VGND", "dy_n", "dy_n")]
GROUNDED_DY_N = [("VGND", "dy_n", "VGND")]
BALLAST_N1 = [("VGND", "dy_n", "n1"), ("VGND", "dy_n", "n1")]

CANDIDATES = {
    "T": ("and2 T with B1 on its other node", TREE),
    "TD": ("T, dummy on dy_n", TREE + DUMMY_DY_N),
    "TG": ("T, dummy from dy_n to VGND", TREE + GROUNDED_DY_N),
    "TC": ("T with a shortcut from m to f, dummy from dy_n to VGND", SHORTCUT + GROUNDED_DY_N),
    "E": ("equal-depth tree, A1 at the foot", EQUAL),
    "ED": ("E, dummy on dy_n", EQUAL + DUMMY_DY_N),
    "EB": ("E, two off devices from dy_n to n1", EQUAL + BALLAST_N1),
    "F": ("equal-depth tree, B1 at the foot", FULL),
    "S": ("equal-depth tree, no node shared between branches", SPLIT),
}
CHOSEN = "TG"

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# No candidate that evaluates every code stays under 2.2%. TG is drawn
# because its dy and dy_n carry two DPDN terminals each, which the pair
# tolerance needs. TD reads lower only through its extra terminal on dy_n.
# The equal-depth trees lose a code because the falling inputs leave their
# floating nodes 0.2 V to 0.4 V below ground, and the wrong top node dips
# first when it meets them.
DPDN = TREE + GROUNDED_DY_N


def function(A1, A2, B1):
    return bool((A1 and A2) or B1)
