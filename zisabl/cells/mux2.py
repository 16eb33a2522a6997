# ============================================================================
# zisabl/cells/mux2.py   dual-rail SABL two-input multiplexer
# ============================================================================
INPUTS = {"A0": "A0_N", "A1": "A1_N", "S": "S_N"}
SIZING = "tail"
DEVICES = "specified"

# ----------------------------------------------------------------------------
# Schematic trial candidates
# ----------------------------------------------------------------------------
# The select pair sits on the footer node and each data pair above its own
# select device, so the data pair of the branch that is off still ties its
# node to a top node in every code.
SELECT_LOW = [("S", "f", "n1"), ("S_N", "f", "n2"),
              ("A1", "n1", "dy"), ("A1_N", "n1", "dy_n"),
              ("A0", "n2", "dy"), ("A0_N", "n2", "dy_n")]
BRIDGE = [("VGND", "dy", "dy_n")]
DUMMY_TOPS = [("VGND", "dy", "dy"), ("VGND", "dy_n", "dy_n")]
WIDE_SELECT = [("S", "f", "n1"), ("S", "f", "n1"),
               ("S_N", "f", "n2"), ("S_N", "f", "n2"),
               ("A1", "n1", "dy"), ("A1_N", "n1", "dy_n"),
               ("A0", "n2", "dy"), ("A0_N", "n2", "dy_n")]

CANDIDATES = {
    "L": ("select below data", SELECT_LOW),
    "LB": ("L, a dummy from dy to dy_n", SELECT_LOW + BRIDGE),
    "LB2": ("L, two dummies from dy to dy_n", SELECT_LOW + BRIDGE + BRIDGE),
    "LD": ("L, a dummy on each top node", SELECT_LOW + DUMMY_TOPS),
    "LW": ("L, select devices of two fingers", WIDE_SELECT),
}
# On the tail sizing, judged on the larger of the energy bench's windowed and
# whole-period deviations at x1, x2 and x4, L reaches 2.340% (x1 at ss), LB
# 2.195% (x1 at tt) and LB2 1.599% (x1 at ss). The whole period alone would
# pass L at 2.07%.
CHOSEN = "LB"

# ----------------------------------------------------------------------------
# Drawn network
# ----------------------------------------------------------------------------
# LB with a second dummy from dy to dy_n. The second dummy and the always-on
# device are drawn on strips of their own, so dy and dy_n have equal
# junctions, and the top nodes twist again before them to match the wiring.
DPDN = SELECT_LOW + BRIDGE + BRIDGE


def function(A0, A1, S):
    return bool(A1 if S else A0)
