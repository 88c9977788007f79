"""Writes the electrical characteristics of doc/datasheet.rst from the values of a sign-off run."""
import csv
import sys
import tomllib
from collections import defaultdict

# row, parameter, conditions, view; each row's values over every corner and sample of the run
ROWS = [
    ("function", "Output voltage", "20 mA", "transistors"),
    ("vout", "Output voltage", "1 and 30 mA", "transistors"),
    ("vout_model", "Output voltage", "0.1 to 30 mA", "model"),
    ("pwm_frequency", "Switching frequency, PWM", "20 mA", "transistors"),
    ("switching_frequency_30ma", "Switching frequency, PWM", "30 mA", "transistors"),
    ("efficiency_pwm", "Efficiency, PWM", "20 mA", "transistors"),
    ("efficiency_pfm", "Efficiency, PFM", "1 mA, tt", "transistors"),
    ("efficiency_light", "Efficiency, PFM", "0.1 mA", "model"),
    ("model_agreement", "Model against transistors, efficiency", "20 mA", "model"),
    ("ripple", "Output ripple, peak to peak", "20 and 30 mA", "transistors"),
    ("droop", "Droop", "0.5 to 25 mA in 100 ns, from PFM and 6 us after a 25 mA burst", "transistors"),
    ("recovery", "Recovery to 1%", "0.5 to 25 mA in 100 ns, from PFM and 6 us after a 25 mA burst", "transistors"),
    ("startup_time", "Start-up to 2%", "from EN 2 us after VIN, 5 mA", "transistors"),
    ("startup_peak", "Start-up peak", "from EN 2 us after VIN, 5 mA", "transistors"),
    ("startup_time_slow_hot", "Start-up to 2%", "from EN 2 us after VIN, 5 mA, ss, 85 C, VIN 1.62 V", "transistors"),
    ("startup_peak_slow_hot", "Start-up peak", "from EN 2 us after VIN, 5 mA, ss, 85 C, VIN 1.62 V", "transistors"),
    ("quiescent", "Quiescent current", "VOUT held at 3.03 V, tt", "transistors"),
    ("pfm_idle_current", "Input current between PFM pulses", "1 mA", "transistors"),
    ("loop_phase_margin", "Loop phase margin", "30 mA, tt", "transistors"),
    ("loop_phase_margin_corners", "Loop phase margin", "30 mA, ss_cold and ff_hot", "transistors"),
    ("loop_crossover", "Loop crossover", "30 mA", "transistors"),
    ("sense_ratio", "Sense-ratio error", "100 mA", "extracted"),
    ("sense_ratio_mismatch", "Sense-ratio error, 30 samples a corner", "100 mA", "extracted"),
    ("lx_peak", "LX peak", "115 mA and the 250 mA limit", "transistors"),
    ("mn_resistance_tt", "MN on-resistance", "100 mA, tt", "transistors"),
    ("mp_resistance", "MP on-resistance", "100 mA, tt", "transistors"),
    ("bias_startup", "Bias settling", "from EN", "transistors"),
]


class TableError(Exception):
    pass


def read_values(path):
    values, units = defaultdict(list), {}
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"no values file {path}") from error
    with handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} lacks the columns row, where, value and unit")
        for record in reader:
            if record["value"] == "":
                continue
            try:
                value = float(record["value"])
            except ValueError as error:
                raise TableError(f"unreadable value {record['value']!r} of row {record['row']}") from error
            values[record["row"]].append((record["where"], value))
            units[record["row"]] = record["unit"]
    return values, units


def read_limits(paths):
    """Each row's limit text from the configuration files that hold its [[spec]]."""
    limits = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"unreadable configuration {path}: {error}") from error
        for spec in config.get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g}")
            if "max" in spec:
                parts.append(f"at most {spec['max']:g}")
            limits[spec["name"]] = ", ".join(parts)
    missing = [row for row, *_ in ROWS if row not in limits]
    if missing:
        raise TableError(f"no [[spec]] for {missing}")
    return limits


def number(value):
    return f"{value:.4g}"


def typical(entries):
    """The value at the typical corner without mismatch, or a span where the row prints two."""
    found = [value for where, value in entries
             if where.split()[:1] == ["tt"] and "sample" not in where]
    if not found:
        return ""
    low, high = min(found), max(found)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def table(values, units, limits, run):
    lines = [
        ".. This table is written by scripts/datasheet_table.py from a sign-off run's values.",
        "   Do not edit it by hand.",
        "",
        f"Every figure is from {run}. Transistors means the converter's benches, with the sense",
        "core extracted from its layout and every other block on its schematic with estimated wire",
        "loads. Minimum and maximum are taken over the corners tt, ss_cold and ff_hot and any",
        "mismatch samples of the row. A row with no figure was not measured in that run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - View",
    ]
    for row, parameter, conditions, view in ROWS:
        entries = values.get(row, [])
        if entries:
            low = number(min(value for _, value in entries))
            high = number(max(value for _, value in entries))
            cells = [low, typical(entries), high, units.get(row, "")]
        else:
            cells = ["", "not measured", "", ""]
        lines += [f"   * - {parameter}", f"     - {conditions}"]
        cells += [limits[row]]
        lines += [f"     - {cell}" if cell else "     -" for cell in cells]
        lines.append(f"     - {view}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        raise TableError("usage: datasheet_table.py VALUES_CSV OUTPUT RUN CONFIG...")
    values, units = read_values(argv[1])
    if not values:
        raise TableError(f"{argv[1]} holds no values")
    limits = read_limits(argv[4:])
    with open(argv[2], "w") as handle:
        handle.write(table(values, units, limits, argv[3]))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
