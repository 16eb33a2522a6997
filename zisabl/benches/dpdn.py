# ============================================================================
# zisabl/benches/dpdn.py   switch-level check of an extracted DPDN
# ============================================================================
import sys

from zisabl.benches.extracted import (BenchError, arguments, cell_source, netlist_path,
                                      output_folder, read)
from zisabl.dpdn import ALWAYS_ON, DpdnError, analyse

TOP = ("dy", "dy_n")
BOTTOM = "f"
SENSE = ("sy", "sy_n")
CLOCK = "CLK"
SUPPLY = "VPWR"
LISTING = "dpdn.txt"


def dpdn_devices(netlist):
    """DPDN devices as (gate, node, node): nfets whose channel stays on DPDN nodes."""
    frame = set(netlist.ports) | set(SENSE)
    found = []
    for device in netlist.devices:
        if not device.is_nfet:
            continue
        channel = (device.drain, device.source)
        if any(net in frame for net in channel):
            continue

        # the always-on device between the top nodes is part of the frame
        if device.gate == ALWAYS_ON and set(channel) == set(TOP):
            continue
        found.append((device.gate, *channel))
    if not found:
        raise BenchError(f"{netlist.path}: no DPDN device in {netlist.cell}")
    for node in (*TOP, BOTTOM):
        if not any(node in channel for _, *channel in found):
            raise BenchError(f"{netlist.path}: no DPDN device of {netlist.cell} touches {node}")
    return found


def reset_nodes(netlist):
    """Nets that a pfet gated by CLK ties to VPWR."""
    found = set()
    for device in netlist.devices:
        if "pfet" not in device.model.lower() or device.gate != CLOCK:
            continue
        channel = {device.drain, device.source}
        if SUPPLY in channel and len(channel) == 2:
            found |= channel - {SUPPLY}
    return found


def check(netlist):
    source = cell_source(netlist.cell)
    missing = [pin for pair in source.INPUTS.items() for pin in pair if pin not in netlist.ports]
    if missing:
        raise BenchError(f"{netlist.path}: {netlist.cell} has no port {', '.join(missing)}")
    devices = dpdn_devices(netlist)
    try:
        return devices, analyse(devices, source.INPUTS, TOP, BOTTOM, source.function)
    except DpdnError as error:
        raise BenchError(f"{netlist.path}: {error}") from None


def unreset(report, reset):
    """Nodes that must be reset to VPWR while CLK is low and are not.

    Those are the internal nodes that float with every pin low, and the top
    nodes too wherever the DPDN has an internal node.
    """
    nodes = list(report.top) + list(report.precharge) if report.internal else list(report.precharge)
    return [node for node in nodes if node not in reset]


def figures(report, reset=frozenset()):
    floating = {node for result in report.codes for node in result.floating}
    return {
        "floating_eval":      len(floating),
        "floating_precharge": report.floating_precharge,
        "unreset_precharge":  len(unreset(report, reset)),
        "function_errors":    report.function_errors,
    }


def listing(cell, devices, report, reset=frozenset()):
    lines = [f"{cell}: DPDN devices as gate, node, node"]
    lines += [f"  {gate:<8}{first:<10}{second}" for gate, first, second in devices]
    lines.append("")
    lines.append(f"internal nodes: {' '.join(report.internal) or 'none'}")
    for result in report.codes:
        reached = " ".join(node for node, reaches in result.reaches.items() if reaches)
        lines.append(f"  {result.label}: {reached or 'none'} reaches {report.bottom}")
    findings = report.listing()
    if report.internal:
        reset_here = [node for node in (*report.top, *report.internal) if node in reset]
        findings.append(f"precharge 00: reset to {SUPPLY} by {CLOCK} {' '.join(reset_here) or 'none'}")
    lines += ["", *findings] if findings else ["", "no floating node in evaluation, no error"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = arguments("dpdn", "switch-level analysis of the DPDN of an extracted cell", corner=False)
    args = parser.parse_args(argv)
    try:
        netlist = read(netlist_path(args), args.cell)
        devices, report = check(netlist)
        reset = reset_nodes(netlist)
        folder = output_folder(args, "dpdn")
        (folder / LISTING).write_text(listing(args.cell, devices, report, reset))
    except BenchError as error:
        print(f"dpdn: error: {error}", file=sys.stderr)
        return 2
    for name, number in figures(report, reset).items():
        print(f"{name} = {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
