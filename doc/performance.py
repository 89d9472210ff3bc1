"""Writes the datasheet's performance table from the values of one signoff run.

Usage: performance.py SPEC_FOLDER RUN OUTPUT.rst, where SPEC_FOLDER holds the run's values.csv
(for example build/signoff/sakmix/spec) and RUN names the run in the table's caption.
"""

import collections
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = [ROOT / "signoff" / "sakmix.limits.toml", ROOT / "signoff" / "sakmix.toml"]
# where each bench's figures come from
SOURCES = {
    "model": "model", "spur": "model", "model_check": "model", "seq_bench": "RTL", "flow": "routed sequencer",
    "conversion": "transistors, extracted core",
    "power": "transistors, extracted core", "leak": "transistors, extracted core", "lo": "transistors, extracted core",
    "retime": "transistors, extracted core", "switch": "transistors, extracted core",
    "readleak": "transistors, extracted core", "follower": "transistors, extracted core",
    "noise": "transistors, extracted core", "gm": "transistors, schematic", "stability": "transistors, schematic",
    "startup": "transistors, schematic",
}
FIGURES = {"conversion.agree_high_db": "model and transistors", "conversion.agree_low_db": "model and transistors",
           "conversion.alias_error_high_db": "model and transistors", "conversion.alias_error_low_db": "model and transistors",
           "conversion.alias_below_error_high_db": "model and transistors",
           "conversion.alias_below_error_low_db": "model and transistors"}


class TableError(Exception):
    pass


def rows():
    """The [[spec]] rows of the configuration, in order."""
    found = []
    for path in CONFIGS:
        try:
            found += tomllib.loads(path.read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from None
    return found


def values(folder):
    """Values of each row by the place where they were measured."""
    path = pathlib.Path(folder) / "values.csv"
    table = collections.defaultdict(lambda: collections.defaultdict(list))
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            for number, line in enumerate(reader, 2):
                try:
                    table[line["row"]][line["where"]].append(float(line["value"]))
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: '{line['value']}' is not a number") from None
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    if not table:
        raise TableError(f"{path} holds no values")
    return table


def number(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def worst(row, measured):
    """The worst value and where it was measured, the lower one where the row has a minimum."""
    pairs = [(value, where) for where, numbers in measured.items() for value in numbers]
    return min(pairs) if "min" in row else max(pairs)


def line(row, measured):
    about = row.get("about", row["name"])
    unit = row.get("unit", "")
    source = FIGURES.get(row["figure"], SOURCES.get(row["figure"].split(".")[0], ""))
    if not measured:
        return [about, limit_text(row), "", "", "", "", unit, source]
    every = [value for numbers in measured.values() for value in numbers]
    _, where = worst(row, measured)
    if row.get("samples"):
        typical = ""
        where = f"{where} ({row['samples']} samples)"
    else:
        at_tt = measured.get("tt")
        typical = number(min(at_tt) if "min" in row else max(at_tt)) if at_tt else ""
    return [about, limit_text(row), number(min(every)), typical, number(max(every)), where, unit, source]


def render(table):
    header = ["Row", "Limit", "Min", "tt", "Max", "Worst at", "Unit", "Source"]
    widths = [max(len(cells[index]) for cells in [header] + table) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in table]
    return "\n".join(text + [rule])


def main(arguments):
    if len(arguments) != 3:
        print("usage: performance.py SPEC_FOLDER RUN OUTPUT.rst", file=sys.stderr)
        return 2
    folder, run, output = arguments
    try:
        measured = values(folder)
        table = [line(row, measured.get(row["name"], {})) for row in rows()]
    except TableError as error:
        print(f"performance: {error}", file=sys.stderr)
        return 1
    missing = sum(1 for cells in table if not cells[2])
    text = (f".. generated by doc/performance.py from the values of {run}\n\n"
            + render(table) + "\n")
    if missing:
        text += f"\n{missing} rows printed no value in that run.\n"
    pathlib.Path(output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
