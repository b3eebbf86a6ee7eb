import argparse
import sys
from pathlib import Path

from clavarn.datasheet import DatasheetError, read_configuration, read_pending

ROOT = Path(__file__).parents[1]
CONFIGURATION = "signoff/clavarn.toml"
PENDING = "signoff/pending"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
COLUMNS = 8
WORDS = ("met", "missed", "measured", "not")


class TypicalError(Exception):
    """A bench gave no table, or a row of it that is not pending was not measured."""


def split_line(line):
    """Cells of one Markdown table line, with the escaped bars of a row's words kept."""
    cells = []
    current = ""
    escaped = False
    for character in line.strip()[1:-1]:
        if escaped:
            current += character
            escaped = False
        elif character == "\\":
            current += character
            escaped = True
        elif character == "|":
            cells.append(current.strip())
            current = ""
        else:
            current += character
    cells.append(current.strip())
    return cells


def read_table(path):
    """Rows of one bench's table.md, refusing a table that a bench did not finish."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TypicalError(f"{path} is missing, so its bench did not run") from None
    if len(lines) < 3 or lines[0] != HEADER:
        raise TypicalError(f"{path}: no results table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = split_line(line)
        if len(cells) != COLUMNS:
            raise TypicalError(f"{path} line {number}: {len(cells)} cells, expected {COLUMNS}")
        status = cells[-1]
        if status.split()[0] not in WORDS or (status.startswith("not") and not status.startswith("not measured")):
            raise TypicalError(f"{path} line {number}: {cells[0]} is {status}")
        rows.append(cells)
    return rows


def names_by_about(rows):
    """Row names keyed by the words that the table prints for them, in the configuration's order.

    Two locked rows (function_typical and function) print the same words, and a bench's table
    lists its rows in the configuration's order, so such names are taken in turn.
    """
    names = {}
    for row in rows:
        names.setdefault(row.about.replace("|", r"\|"), []).append(row.name)
    return names


def pending_reason(pending, name):
    return pending.get(f"clavarn:spec:{name}", "")


def merged(tables, rows, pending):
    """One table of every bench's rows, each missed row with its pending reason."""
    names = names_by_about(rows)
    lines = [HEADER + " Pending |", "|---" * (COLUMNS + 1) + "|"]
    missed = []
    for bench, table in tables:
        for cells in table:
            if not names.get(cells[0]):
                raise TypicalError(f"{bench}: no row of {CONFIGURATION} prints {cells[0]!r}")
            name = names[cells[0]].pop(0)
            reason = ""
            if cells[-1].startswith("not measured"):
                if not pending_reason(pending, name):
                    raise TypicalError(f"{bench}: row {name} was not measured, and it is not pending")
                reason = pending_reason(pending, name).replace("|", r"\|")
            elif cells[-1] == "missed" or cells[-1].startswith("missed on"):
                missed.append(name)
                reason = pending_reason(pending, name).replace("|", r"\|")
            lines.append("| " + " | ".join([f"{name}: {cells[0]}", *cells[1:], reason]) + " |")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m clavarn.typical")
    parser.add_argument("folder", help="folder of the signoff sim runs, one clavarn.sim.BENCH a bench")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    try:
        _, rows = read_configuration(ROOT / CONFIGURATION)
        pending = read_pending(ROOT / PENDING)
        tables = [(bench, read_table(Path(args.folder) / f"clavarn.sim.{bench}" / "spec" / "table.md"))
                  for bench in args.benches]
        lines, missed = merged(tables, rows, pending)
    except (TypicalError, DatasheetError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    unlisted = [name for name in missed if not pending_reason(pending, name)]
    print(f"\n{len(lines) - 2} rows at tt, {len(missed)} missed, {len(unlisted)} of them not in {PENDING}"
          + "".join(f"\n  not pending: {name}" for name in unlisted))
    return 0


if __name__ == "__main__":
    sys.exit(main())
