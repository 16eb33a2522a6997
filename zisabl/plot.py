# ============================================================================
# zisabl/plot.py   energy-per-transition chart for the datasheet
# ============================================================================
import argparse
import csv
import statistics
import sys
from pathlib import Path
from xml.sax.saxutils import escape

WIDTH = 720
ROW = 14
LABEL = 120
MARGIN = 70
TOP = 56
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd")
COLUMNS = ("previous", "code", "cycles", "window_fJ", "period_fJ")


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Bench tables
# ----------------------------------------------------------------------------
def read_transitions(path):
    """Rows of an energy bench's energy_transitions.csv as (previous, code, period fJ)."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise PlotError(f"{path}: header must be {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            try:
                energy = float(fields[4])
            except ValueError:
                raise PlotError(f"{path}:{number}: not a number '{fields[4]}'") from None
            if not energy > 0:
                raise PlotError(f"{path}:{number}: energy must be positive")
            rows.append((fields[0], fields[1], energy))
    if not rows:
        raise PlotError(f"{path}: no transitions")
    return rows


def relative(rows):
    """Each transition's energy above or below the mean of all, in percent."""
    mean = statistics.fmean(energy for _, _, energy in rows)
    return [(f"{previous} > {code}", 100 * (energy - mean) / mean) for previous, code, energy in rows]


# ----------------------------------------------------------------------------
# Chart
# ----------------------------------------------------------------------------
def chart(title, groups, note):
    """Horizontal bars about a zero line: groups is [(label, [(bar label, percent), ...])]."""
    values = [value for _, bars in groups for _, value in bars]
    if not values:
        raise PlotError("no values to plot")
    reach = max(abs(value) for value in values) or 1.0
    span = (WIDTH - LABEL - 2 * MARGIN) / 2
    zero = LABEL + MARGIN + span
    rows = sum(len(bars) + 1 for _, bars in groups)
    height = TOP + rows * ROW + 20

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
        f'font-family="sans-serif" font-size="10">',
        f"<!-- {escape(note)} -->",
        f'<rect width="{WIDTH}" height="{height}" fill="white"/>',
        f'<text x="{WIDTH / 2}" y="16" text-anchor="middle" font-size="13">{escape(title)}</text>',
        f'<text x="{WIDTH / 2}" y="32" text-anchor="middle">energy of the cycle against the mean '
        f"of every transition of that cell and corner, % (full scale {reach:.2f} %)</text>",
    ]
    y = TOP
    for index, (label, bars) in enumerate(groups):
        colour = COLOURS[index % len(COLOURS)]
        lines.append(f'<text x="4" y="{y + 10}" font-weight="bold">{escape(label)}</text>')
        y += ROW
        for name, value in bars:
            length = span * value / reach
            left = zero + min(0.0, length)
            lines.append(f'<text x="{LABEL}" y="{y + 10}" text-anchor="end">{escape(name)}</text>')
            lines.append(f'<rect x="{left:.1f}" y="{y + 2}" width="{abs(length):.1f}" '
                         f'height="{ROW - 4}" fill="{colour}"/>')
            anchor, offset = ("start", 4) if value >= 0 else ("end", -4)
            lines.append(f'<text x="{zero + length + offset:.1f}" y="{y + 10}" '
                         f'text-anchor="{anchor}">{value:+.2f}</text>')
            y += ROW
    lines.append(f'<line x1="{zero:.1f}" y1="{TOP}" x2="{zero:.1f}" y2="{y}" stroke="black"/>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zisabl.plot",
                                     description="Chart the energy of every transition from the "
                                                 "energy benches of a sign-off run.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/zisabl/spec"),
                        help="spec folder of the sign-off run")
    parser.add_argument("--out", type=Path, required=True, help="SVG file to write")
    parser.add_argument("benches", nargs="+", help="energy bench names, e.g. energy_and2_1")
    args = parser.parse_args(argv)

    groups = []
    try:
        for bench in args.benches:
            corners = sorted(path for path in (args.run / bench).glob("*") if path.is_dir())
            if not corners:
                raise PlotError(f"{args.run / bench}: no corner folders")
            for corner in corners:
                rows = read_transitions(corner / "energy_transitions.csv")
                cell = bench.removeprefix("energy_")
                groups.append((f"zisabl_{cell} {corner.name}", relative(rows)))
    except PlotError as error:
        print(f"zisabl.plot: error: {error}", file=sys.stderr)
        return 1

    note = (f"Generated by zisabl/plot.py from the energy benches of "
            f"signoff run signoff/zisabl.toml ({', '.join(args.benches)}), whole-period energy")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(chart("Energy per transition (previous code > code)", groups, note))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
