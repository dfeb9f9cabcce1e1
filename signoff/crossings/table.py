#!/usr/bin/env python3
# Crossings tables

import csv
import json
import math
import sys
import tomllib
from pathlib import Path


def fail(message):
    sys.exit(f"crossings table: {message}")


# Read a configuration and its includes
# Returns the configuration, and the corners and rows of it and its includes. SEEN holds every
# file read, so that a file included twice fails.
def read_config(path, chain=(), seen=None):
    seen = set() if seen is None else seen
    chain = (*chain, path)
    if path.resolve() in [other.resolve() for other in chain[:-1]]:
        fail("an include loop: " + " includes ".join(map(str, chain)))
    if path.resolve() in seen:
        fail(f"{path} is included twice, the second time by {chain[-2]}")
    seen.add(path.resolve())
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")
    included = config.get("include", [])
    corners, specs = [], []
    for other in [included] if isinstance(included, str) else included:
        _, more_corners, more_specs = read_config(Path(other), chain, seen)
        corners += more_corners
        specs += more_specs

    # Check the keys that the tables read
    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or "name" not in corner:
            fail(f"{path}: a corner with no name")
        for key in ("process", "temp", "vdd"):
            if key not in corner:
                fail(f"{path}: the corner {corner['name']} has no {key}")
    for spec in config.get("spec", []):
        if not isinstance(spec, dict) or "name" not in spec:
            fail(f"{path}: a [[spec]] row with no name")
    return config, corners + config.get("corner", []), specs + config.get("spec", [])


# Name of the first item found twice, or None
def repeated(names):
    counted = set()
    for name in names:
        if name in counted:
            return name
        counted.add(name)
    return None


def escaped(text):
    return str(text).replace("|", "\\|")


def main(arguments):
    if len(arguments) != 1:
        fail("give one crossings configuration, for example signoff/crossings/prims_sky130.toml")
    config_path = Path(arguments[0])
    config, corners, specs = read_config(config_path)
    crossings = config.get("corner", [])
    if not crossings:
        fail(f"{config_path} adds no corner of its own")
    if not specs:
        fail(f"{config_path} and its includes hold no [[spec]] row")
    for kind, items in (("row", specs), ("corner", corners)):
        twice = repeated(item["name"] for item in items)
        if twice is not None:
            fail(f"the configuration holds the {kind} {twice} twice")
    corner_names = {corner["name"] for corner in corners}
    name = config.get("name", config_path.stem)
    folder = Path("build/signoff") / name

    # read the run's values
    values_path = folder / "spec/values.csv"
    try:
        lines = values_path.read_text().splitlines()
    except OSError as error:
        fail(f"{values_path}: {error}; run the crossings first")
    except ValueError as error:
        fail(f"{values_path}: {error}")
    if not lines or lines[0] != "row,where,value,unit,netlist":
        fail(f"{values_path}: the first line is not 'row,where,value,unit,netlist'")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            fail(f"{values_path} line {number}: {len(fields)} fields, not 5")
        row, where, value, unit, netlist = fields
        if not row:
            fail(f"{values_path} line {number}: no row name")
        if not where.split():
            fail(f"{values_path} line {number}: no corner")
        if where.split()[0] not in corner_names:
            fail(f"{values_path} line {number}: corner {where.split()[0]}, which the configuration does not name")
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            fail(f"{values_path} line {number}: value {value!r} is not a number")
        if netlist != "layout":
            fail(f"{values_path} line {number}: netlist {netlist!r}, not the extracted 'layout'")
        if (row, where) in values:
            fail(f"{values_path} line {number}: a second value of {row} at {where}")
        values[row, where] = (value, unit)

    # read signoff's verdict per row
    report_path = folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
        items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        fail(f"{report_path}: no spec check with items ({error!r})")

    # make the corners table
    table = []
    table.append("| corner | process | res and cap | temperature (C) | supply (V) |")
    table.append("|---|---|---|---|---|")
    for corner in crossings:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        res_cap = res if res == cap else f"res {res}, cap {cap}"
        table.append(f"| {corner['name']} | {corner['process']} | {res_cap} | {corner['temp']} | {corner['vdd']} |")
    table.append("")

    # make the table of every row at each crossing
    names = [corner["name"] for corner in crossings]
    table.append("| row | limit | " + " | ".join(names) + " | status |")
    table.append("|---|---|" + "---|" * len(names) + "---|")
    for spec in specs:
        row = spec["name"]
        found = []
        for where in names:
            if (row, where) not in values:
                fail(f"{values_path}: no value of {row} at {where}")
            found.append(values[row, where])
        unit = spec.get("unit", found[0][1])
        bounds = [f"{words} {spec[key]} {unit}" for key, words in (("min", "at least"), ("max", "at most")) if key in spec]
        if spec.get("stretch"):
            limit, status = "none (stretch)", "measured"
        elif row in items:
            limit, status = ", ".join(bounds), items[row]
        else:
            fail(f"{report_path}: no verdict on row {row}")
        table.append(f"| {escaped(row)} | {limit} | " + " | ".join(value for value, _ in found) + f" | {status} |")
    known = {spec["name"] for spec in specs}
    unknown = sorted({row for row, _ in values} - known)
    if unknown:
        fail(f"{values_path}: rows that the configuration does not hold: {', '.join(unknown)}")
    print("\n".join(table))


main(sys.argv[1:])
