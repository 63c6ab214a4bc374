# ==============================================================================
# datasheet.py   datasheet tables from signoff's spec/values.csv
# ==============================================================================

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

from ampquadlo.runs import spice

CORNERS = ("tt", "slow", "fast")

# Where each bench's figure comes from. E: transistors, with the QVCO core's merged
# extraction and the other blocks as schematics. M: the loop model fitted at that
# corner to such runs.
SOURCES = {
    "tune":  "E",
    "iq":    "E",
    "skew":  "E",
    "pump":  "E",
    "power": "E",
    "loop":  "E",
    "core":  "E",
    "model": "M",
    "logic": "RTL",
    "flow":  "routed logic",
}
ROW_SOURCES = {
    "model_agreement": "E and M",
    "lock_time":       "M and RTL",
    "jitter":          "M (estimate)",
}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Rows and values
# ------------------------------------------------------------------------------

def load_rows(config):
    """Every [[spec]] row of a configuration, those of its included files first."""
    try:
        return spice.spec_rows(config)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None


def read_values(path):
    """Values by (row, corner) from a values.csv, every sample or point in a list."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: no row, where and value columns")
    values = {}
    for number, record in enumerate(reader, start=2):
        where = (record.get("where") or "").split()
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: value {record.get('value')!r}") from None
        if not where or not record["row"] or math.isnan(value):
            raise DatasheetError(f"{path}:{number}: unreadable line")
        values.setdefault((record["row"], where[0]), []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def margin(value, row):
    """Room to the nearer limit, negative when the value is outside."""
    room = [value - row["min"]] if "min" in row else []
    room += [row["max"] - value] if "max" in row else []
    if not room:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(room)


def worst(values, row):
    return min(values, key=lambda value: margin(value, row))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f">= {row['min']:g}"
    else:
        text = f"<= {row['max']:g}"
    return f"{text} {unit}".strip()


def value_text(values, row):
    if not values:
        return ""
    value = worst(values, row)
    text = f"{value:.6g}"
    if margin(value, row) < 0:
        text += " (unmet)"
    return text


def source(row):
    return ROW_SOURCES.get(row["name"], SOURCES.get(row["figure"].split(".")[0], "E"))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rst_table(title, header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "   " + "  ".join("=" * width for width in widths)
    body = [f".. table:: {title}", ""]
    body.append(rule)
    body.append("   " + "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip())
    body.append(rule)
    for line in lines:
        body.append("   " + "  ".join(f"{cell:<{width}}" for cell, width in zip(line, widths)).rstrip())
    body.append(rule)
    return "\n".join(body) + "\n"


def electrical(rows, values, pending=None):
    """One line a row. A row with no value says whether it is on the pending list."""
    pending = pending or {}
    lines = []
    for name, row in rows.items():
        kind = "stretch" if row.get("stretch") else ""
        cells = [value_text(values.get((name, corner), []), row) for corner in CORNERS]
        if not any(cells):
            cells = ["pending" if name in pending else "not run"] + [""] * (len(CORNERS) - 1)
        lines.append([name + (f" ({kind})" if kind else ""), limit_text(row), *cells, source(row)])
    return lines


def read_figure(log, name):
    """A figure printed as 'name = number' in a bench's log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise DatasheetError(f"{log}: {error}") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise DatasheetError(f"{log}: {len(found)} lines give {name}")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]!r}") from None


def write(out, run, configs, flow_log=None, pending_path=spice.PENDING):
    pending = {pathlib.Path(config).stem: spice.pending_rows(pathlib.Path(config).stem, pending_path)
               for config, _ in configs}
    parts = [
        ".. This file is generated by ampquadlo/runs/datasheet.py (make datasheet) from",
        f".. signoff's spec/values.csv of {run}. Do not edit it by hand.",
        "",
    ]
    for number, (config, csv_path) in enumerate(configs, start=1):
        rows = load_rows(config)
        values = read_values(csv_path)
        unknown = sorted({row for row, _ in values} - set(rows))
        if unknown:
            raise DatasheetError(f"{csv_path}: rows not in {config}: {', '.join(unknown)}")
        name = pathlib.Path(config).stem
        parts.append(rst_table(
            f"Table E.{number}  Rows of {name}, {run}",
            ["row", "limit", *CORNERS, "source"],
            electrical(rows, values, pending.get(name))))
        if name == "ampquadlo":
            analog = worst(values[("power", "tt")], rows["power"])
    if flow_log is not None:
        logic = read_figure(flow_log, "power_mw")
        parts.append(rst_table(
            f"Table P.1  Power at tt with the monitor on, {run}",
            ["part", "power (mW)", "from"],
            [["analog blocks", f"{analog:.3f}", "power bench, E"],
             ["control logic at 83 MHz", f"{logic:.3f}", "report_power of the routed logic"],
             ["total", f"{analog + logic:.3f}", "sum"]]))
    pathlib.Path(out).write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables.")
    parser.add_argument("--run", required=True, help="the run, as the captions name it")
    parser.add_argument("--config", action="append", required=True,
                        help="CONFIG.toml=VALUES.csv, once per configuration")
    parser.add_argument("--flow-log", type=pathlib.Path)
    parser.add_argument("--out", type=pathlib.Path, required=True)
    options = parser.parse_args(argv)
    try:
        configs = [tuple(pair.split("=", 1)) for pair in options.config]
        if any(len(pair) != 2 for pair in configs):
            raise DatasheetError("--config takes CONFIG.toml=VALUES.csv")
        write(options.out, options.run, configs, options.flow_log)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
