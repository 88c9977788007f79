"""Writes doc/crossings.rst from the values of a `signoff run signoff/crossings.toml`."""
import csv
import sys
import tomllib
from collections import defaultdict

HEADER = """Crossings
=========

.. This file is written by scripts/crossings_table.py from the values of `make crossings`.
   Do not edit it by hand.

The sign-off corners move VIN, VDDL, temperature and the passives together with the process. The
specification's ranges allow more, because VIN and VDDL come from separate supplies and the
resistors and capacitors have their own process spread. The crossings below take those cases
apart. ``make crossings`` runs ``signoff/crossings.toml`` outside CI: each block's shortest bench
once at each crossing without mismatch, and the whole converter at 20 and 30 mA. Every figure is
from a transistor bench, with the sense core extracted from its layout and every other block on
its schematic with estimated wire loads.

"""


class TableError(Exception):
    pass


def limits_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def judge(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: crossings_table.py CONFIG VALUES_CSV OUTPUT")
    with open(argv[1], "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    specs = {spec["name"]: spec for spec in config["spec"]}
    values = defaultdict(list)
    with open(argv[2], newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in specs:
                raise TableError(f"row {record['row']} is not in {argv[1]}")
            corner = record["where"].split()[0]
            if corner not in corners:
                raise TableError(f"unknown crossing {corner}")
            try:
                values[record["row"], corner].append(float(record["value"]))
            except ValueError as error:
                raise TableError(f"unreadable value {record['value']!r} of row {record['row']}") from error
    if not values:
        raise TableError(f"no values in {argv[2]}")
    lines = [HEADER]
    lines.append(".. list-table::\n   :header-rows: 1\n\n   * - Crossing\n     - Process\n     - Temperature\n"
                 "     - VIN\n     - VDDL\n     - Resistors and capacitors\n")
    for corner in config["corner"]:
        passives = corner.get("res", "typical")
        lines.append(f"   * - ``{corner['name']}``\n     - {corner['process']}\n     - {corner['temp']:g} C\n"
                     f"     - {corner['vdd']:g} V\n     - {corner['params']['vlogic']:g} V\n     - {passives}\n")
    lines.append("\nResults\n-------\n\nEach cell holds the worst figure of that crossing, with the lowest and highest where a row"
                 " has both limits. A row not run at a crossing, or whose run gave no figure, is marked so.\n")
    lines.append(".. list-table::\n   :header-rows: 1\n\n   * - Row\n     - Limit\n" +
                 "".join(f"     - ``{name}``\n" for name in corners))
    misses = []
    for name, spec in specs.items():
        cells = []
        for corner in corners:
            found = values.get((name, corner))
            if not found:
                cells.append("not run")
                continue
            low, high = min(found), max(found)
            text = f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
            if not all(judge(spec, value) for value in found):
                text += " (missed)"
                misses.append((name, corner, text))
            cells.append(text)
        lines.append(f"   * - {name}\n     - {limits_text(spec)}\n" + "".join(f"     - {cell}\n" for cell in cells))
    lines.append("\nMisses\n------\n\n")
    if misses:
        lines.append("\n".join(f"- {name} at ``{corner}``: {text}" for name, corner, text in misses) + "\n")
    else:
        lines.append("None.\n")
    with open(argv[3], "w") as handle:
        handle.write("".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)
