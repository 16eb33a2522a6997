# ============================================================================
# zisabl/dpdn.py   switch-level analysis of a DPDN
# ============================================================================
import argparse
import importlib
import itertools
import re
import sys
from dataclasses import dataclass

ALWAYS_ON = "VPWR"
ALWAYS_OFF = "VGND"
CELL_NAME = re.compile(r"zisabl_(\w+)_(\d+)")


class DpdnError(ValueError):
    pass


# ============================================================================
# Results
# ============================================================================

@dataclass(frozen=True)
class CodeResult:
    code: dict              # true pin: 0 or 1
    floating: tuple         # internal nodes with no path to a top node
    reaches: dict           # top node: connects to the bottom node
    expected: int | None    # Y from the function, None without one
    error: str | None

    @property
    def label(self):
        return code_label(self.code)


@dataclass(frozen=True)
class Report:
    inputs: dict
    top: tuple
    bottom: str
    internal: tuple
    codes: tuple            # CodeResult for every legal code
    precharge: tuple        # internal nodes floating with every pin low
    isolated: tuple         # nodes whose devices are all gated by VGND

    @property
    def floating_evaluation(self):
        return sum(len(result.floating) for result in self.codes)

    @property
    def floating_precharge(self):
        return len(self.precharge)

    @property
    def function_errors(self):
        return sum(result.error is not None for result in self.codes)

    def figures(self):
        return {
            "floating_evaluation": self.floating_evaluation,
            "floating_precharge":  self.floating_precharge,
            "function_errors":     self.function_errors,
        }

    def listing(self):
        lines = []
        for result in self.codes:
            if result.floating:
                lines.append(f"{result.label}: floating {' '.join(result.floating)}")
            if result.error:
                lines.append(f"{result.label}: {result.error}")
        if self.precharge:
            lines.append(f"precharge 00: floating {' '.join(self.precharge)}")
        if self.isolated:
            lines.append(f"no conducting device: {' '.join(self.isolated)}")
        return lines


def code_label(code):
    return " ".join(f"{pin}={value}" for pin, value in code.items())


def _node_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


# ============================================================================
# Input checks
# ============================================================================

def _is_name(value):
    return isinstance(value, str) and value != ""


def _check_inputs(inputs):
    if not isinstance(inputs, dict) or not inputs:
        raise DpdnError(f"inputs must be a non-empty dict of true pin to complement pin, got {inputs!r}")
    seen = {ALWAYS_ON: "supply", ALWAYS_OFF: "supply"}
    for true_pin, complement in inputs.items():
        if not (_is_name(true_pin) and _is_name(complement)):
            raise DpdnError(f"inputs entry {true_pin!r}: {complement!r} is not a pair of pin names")
        for pin in (true_pin, complement):
            if pin in seen:
                raise DpdnError(f"inputs: pin name {pin!r} collides with {seen[pin]} {pin!r}")
            seen[pin] = f"pin of pair {true_pin}/{complement}"


def _check_devices(devices, inputs):
    if not isinstance(devices, (list, tuple)) or not devices:
        raise DpdnError(f"device list is empty or not a list: {devices!r}")
    pins = set(inputs) | set(inputs.values()) | {ALWAYS_ON, ALWAYS_OFF}
    for index, device in enumerate(devices):
        if not (isinstance(device, tuple) and len(device) == 3 and all(_is_name(n) for n in device)):
            raise DpdnError(f"device {index}: {device!r} is not a tuple of three names (gate, node, node)")
        if device[0] not in pins:
            raise DpdnError(f"device {index}: gate {device[0]!r} is not an input pin, "
                            f"a complement pin, {ALWAYS_ON} or {ALWAYS_OFF}")


def _check_terminals(devices, top, bottom):
    if not (isinstance(top, tuple) and len(top) == 2 and all(_is_name(n) for n in top)
            and top[0] != top[1]):
        raise DpdnError(f"top must be two distinct node names, got {top!r}")
    if not _is_name(bottom) or bottom in top:
        raise DpdnError(f"bottom must be a node name apart from the top nodes, got {bottom!r}")
    touched = {node for _, *channel in devices for node in channel}
    for node in (*top, bottom):
        if node not in touched:
            raise DpdnError(f"node {node!r} is touched by no device")


# ============================================================================
# Switch-level connectivity
# ============================================================================

def _groups(devices, high):
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for gate, source, drain in devices:
        find(source)
        find(drain)
        if gate in high:
            parent[find(source)] = find(drain)
    return find


def _expected(function, code):
    try:
        value = function(**code)
    except Exception as error:
        raise DpdnError(f"function fails at {code_label(code)}: {error!r}") from None
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise DpdnError(f"function returns {value!r} at {code_label(code)}, not a bool")


def _judge(reaches, top, bottom, expected):
    first, second = (reaches[node] for node in top)
    if first and second:
        return f"both {top[0]} and {top[1]} reach {bottom}"
    if not (first or second):
        return f"neither {top[0]} nor {top[1]} reaches {bottom}"
    if expected is not None and first != bool(expected):
        winner = top[0] if first else top[1]
        return f"{winner} reaches {bottom} but Y = {expected}"
    return None


def analyse(devices, inputs, top=("dy", "dy_n"), bottom="f", function=None):
    _check_inputs(inputs)
    _check_devices(devices, inputs)
    _check_terminals(devices, top, bottom)
    if function is not None and not callable(function):
        raise DpdnError(f"function is not callable: {function!r}")

    # a channel end at a supply (a tied dummy) is a rail, not a DPDN node
    nodes = {node for _, *channel in devices for node in channel} - {ALWAYS_ON, ALWAYS_OFF}
    internal = tuple(sorted(nodes - {*top, bottom}, key=_node_key))

    def floating(find):
        roots = {find(node) for node in top}
        return tuple(node for node in internal if find(node) not in roots)

    # every legal code
    results = []
    for values in itertools.product((0, 1), repeat=len(inputs)):
        code = dict(zip(inputs, values))
        high = {ALWAYS_ON}
        high.update(true_pin if value else complement
                    for (true_pin, complement), value in zip(inputs.items(), values))
        find = _groups(devices, high)
        reaches = {node: find(node) == find(bottom) for node in top}
        expected = None if function is None else _expected(function, code)
        results.append(CodeResult(code, floating(find), reaches, expected,
                                  _judge(reaches, top, bottom, expected)))

    # precharge, every pin low
    precharge = floating(_groups(devices, {ALWAYS_ON}))

    conducting = {node for gate, *channel in devices if gate != ALWAYS_OFF for node in channel}
    isolated = tuple(sorted(nodes - conducting, key=_node_key))

    return Report(dict(inputs), tuple(top), bottom, internal, tuple(results), precharge, isolated)


# ============================================================================
# Command line
# ============================================================================

def analyse_cell(name, package="zisabl.cells"):
    match = CELL_NAME.fullmatch(name)
    if not match:
        raise DpdnError(f"{name}: not a cell name of the form zisabl_FUNCTION_DRIVE")
    module_name = f"{package}.{match.group(1)}"
    try:
        module = importlib.import_module(module_name)
    except Exception as error:
        raise DpdnError(f"{name}: cannot import {module_name}: {error}") from None
    missing = [key for key in ("INPUTS", "DPDN", "function") if not hasattr(module, key)]
    if missing:
        raise DpdnError(f"{name}: {module_name} lacks {', '.join(missing)}")
    try:
        return analyse(module.DPDN, module.INPUTS, function=module.function)
    except DpdnError as error:
        raise DpdnError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.dpdn",
                                     description="switch-level analysis of cell DPDNs")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--package", default="zisabl.cells",
                        help="package holding one module per cell function")
    args = parser.parse_args(argv)

    status = 0
    for name in args.cells:
        print(name)
        try:
            report = analyse_cell(name, args.package)
        except DpdnError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        for figure, value in report.figures().items():
            print(f"{figure} = {value}")
        for line in report.listing():
            print(f"  {line}")
        if report.function_errors or report.floating_evaluation:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
