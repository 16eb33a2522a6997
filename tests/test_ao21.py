# ============================================================================
# tests/test_ao21.py   ao21 networks against the AND-OR function
# ============================================================================
import itertools

import pytest

from zisabl.cells import ao21
from zisabl.dpdn import analyse

NETWORKS = {"drawn": ao21.DPDN, **{label: network for label, (_, network) in ao21.CANDIDATES.items()}}


def rail_on(gate, code):
    if gate in ("VPWR", "VGND"):
        return gate == "VPWR"
    true = gate.removesuffix("_N")
    return code[true] == (0 if gate.endswith("_N") else 1)


def reached_from(network, code, start):
    reached = {start}
    changed = True
    while changed:
        changed = False
        for gate, upper, lower in network:
            if rail_on(gate, code) and (upper in reached) != (lower in reached):
                reached |= {upper, lower}
                changed = True
    return reached


@pytest.mark.parametrize("label", NETWORKS)
def test_each_network_pulls_down_the_rail_of_the_function(label):
    for bits in itertools.product((0, 1), repeat=3):
        code = dict(zip(ao21.INPUTS, bits))
        reached = reached_from(NETWORKS[label], code, "f")
        assert ("dy" in reached) == ((bits[0] and bits[1]) or bits[2]), code
        assert ("dy_n" in reached) == (not ((bits[0] and bits[1]) or bits[2])), code


def test_function_truth_table():
    table = {bits: ao21.function(*bits) for bits in itertools.product((0, 1), repeat=3)}
    assert [bits for bits, high in table.items() if high] == [
        (0, 0, 1), (0, 1, 1), (1, 0, 1), (1, 1, 0), (1, 1, 1)]


@pytest.mark.parametrize("label", NETWORKS)
def test_each_network_is_fully_connected(label):
    report = analyse(NETWORKS[label], ao21.INPUTS, function=ao21.function)
    assert report.function_errors == 0
    assert report.floating_evaluation == 0


def test_a_cut_branch_is_caught():
    cut = [device for device in ao21.DPDN if device != ("A2", "n1", "f")]
    report = analyse(cut, ao21.INPUTS, function=ao21.function)
    assert report.function_errors > 0


def test_drawn_network_is_the_chosen_candidate():
    assert ao21.CHOSEN in ao21.CANDIDATES
    assert sorted(ao21.DPDN) == sorted(ao21.CANDIDATES[ao21.CHOSEN][1])


def test_drawn_dummies_are_off_and_never_on_one_net():
    dummies = [device for device in ao21.DPDN if device[0] in ("VGND", "VPWR")]
    assert dummies
    for gate, upper, lower in dummies:
        assert gate == "VGND"
        assert upper != lower


def test_drawn_top_nodes_carry_equal_terminals():
    count = {node: sum((upper, lower).count(node) for _, upper, lower in ao21.DPDN)
             for node in ("dy", "dy_n")}
    assert count["dy"] == count["dy_n"]


def test_each_pin_gates_as_many_devices_as_its_complement():
    for true, complement in ao21.INPUTS.items():
        gates = [gate for gate, _, _ in ao21.DPDN]
        assert gates.count(true) == gates.count(complement) > 0
