# ============================================================================
# zisabl/cells/buf.py   dual-rail SABL buffer
# ============================================================================
INPUTS = {"A": "A_N"}
SIZING = "scaled"
DEVICES = "specified"

DPDN = [
    ("A", "dy", "f"),
    ("A_N", "dy_n", "f"),
]


def function(A):
    return bool(A)
