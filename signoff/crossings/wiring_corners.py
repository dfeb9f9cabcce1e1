#!/usr/bin/env python3
# Wiring corners of the SKY130 gallery

import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/crossings/prims_sky130.toml")
RUN = Path("build/signoff/prims_sky130_crossings")
OUT = Path("build/crossings/wiring")
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

# Magic's extraction style of each wiring corner
STYLES = {"nominal": None, "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}

# Columns of the table: a style and the run's corner whose deck it reruns
COLUMNS = [("nominal", "ff_cold"),
           ("high", "ff_high_res_cold"), ("high", "ff_high_res_hot"), ("high", "ss_hot"),
           ("low", "ss_low_res_cold"), ("low", "ss_low_res_hot"), ("low", "ff_cold")]

# Nominal figures against signoff's, in %, or as a fraction of a figure above 1 %
# Signoff reduces Magic's netlist before it simulates, which moves some figures in the fifth digit.
TOLERANCE = 2e-5

# Source nets of the 1:8 pair, each with its resistors doubled
SOURCE_CELL, SOURCE_CORNER, SOURCE_FIGURE = "nfet_pair_1_8", "ff_cold", "nfet_pair_1_8_d2_err_pct"
SOURCE_NETS = ["S1", "S2"]

# ngspice lines that void a run
BAD_LOG = re.compile(r"error|warning|singular|stepping|too small|aborted|no such command", re.I)

WORKERS = 4


class Failure(Exception):
    pass


def say(text):
    print(text, flush=True)


def read_config(path, chain=()):
    chain = (*chain, path)
    if path.resolve() in [other.resolve() for other in chain[:-1]]:
        raise Failure("an include loop: " + " includes ".join(map(str, chain)))
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: {error}")
    included = config.get("include", [])
    corners, specs = [], []
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_specs = read_config(Path(other), chain)
        corners += more_corners
        specs += more_specs
    for corner in config.get("corner", []):
        if not isinstance(corner, dict) or not corner.get("name"):
            raise Failure(f"{path}: a corner with no name")
    return corners + config.get("corner", []), specs + config.get("spec", [])


def read_values():
    path = RUN / "spec/values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise Failure(f"{path}: {error}; run make crossings NAME=prims_sky130 first")
    except ValueError as error:
        raise Failure(f"{path}: {error}")
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise Failure(f"{path}: the first line is not 'row,where,value,unit,netlist'")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5 or fields[4] != "layout":
            raise Failure(f"{path} line {number}: not a value of the extracted layout: {fields}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise Failure(f"{path} line {number}: value {fields[2]!r} is not a number")
        if (fields[0], fields[1]) in values:
            raise Failure(f"{path} line {number}: a second value of {fields[0]} at {fields[1]}")
        values[fields[0], fields[1]] = value
    return values


# Read a SPICE value
def number(text, path):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}.get(text[-1:].lower())
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise Failure(f"{path}: the value {text!r} is not a number")


# Elements of a netlist, without their nodes
# Magic numbers the nodes of a net in another order at each run, and may round a value otherwise.
def elements(flat):
    devices, values = [], {"R": [], "C": []}
    for line in flat.read_text().splitlines():
        words = line.split()
        if words and words[0][0] == "X":
            devices.append(" ".join(words[5:]))
        elif words and words[0][0] in values:
            values[words[0][0]].append(number(words[3], flat))
    return sorted(devices), {kind: sorted(found) for kind, found in values.items()}


def same_elements(flat, other):
    devices, values = elements(flat)
    other_devices, other_values = elements(other)
    return devices == other_devices and all(
        len(values[kind]) == len(other_values[kind])
        and all(abs(a - b) <= 1e-4 * abs(b) for a, b in zip(values[kind], other_values[kind])) for kind in values)


# Extract one cell at one style
def extract(cell, style):
    source = RUN / "cells" / cell / "rc"
    folder = OUT / cell / style
    folder.mkdir(parents=True)
    shutil.copy(source / "flat.gds", folder / "flat.gds")
    script, reads, starts = [], 0, 0
    for line in (source / "extract.tcl").read_text().splitlines():
        if line.startswith("gds read "):
            line, reads = 'gds read "flat.gds"', reads + 1
        if line == "extract do local":
            starts += 1
            if STYLES[style]:
                script.append(f"extract style {STYLES[style]}")
        script.append(line)
    if (reads, starts) != (1, 1):
        raise Failure(f"{source}/extract.tcl: {reads} 'gds read' and {starts} 'extract do local' lines, not one each")
    (folder / "extract.tcl").write_text("\n".join(script) + "\n")
    magicrc = os.path.expandvars(MAGICRC)
    with open(folder / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "extract.tcl"], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = (folder / "extract.log").read_text()
    if result.returncode or "SCRIPT FINISHED" not in text or "Error:" in text or not (folder / "flat.spice").is_file():
        raise Failure(f"{folder}/extract.log: Magic's extraction failed")
    if STYLES[style] and f'Extraction style is now "{STYLES[style]}"' not in text:
        raise Failure(f"{folder}/extract.log: Magic did not take the style {STYLES[style]}")
    if not STYLES[style] and not same_elements(folder / "flat.spice", source / "flat.spice"):
        raise Failure(f"{folder}/flat.spice has other elements than signoff's {source}/flat.spice")
    say(f"extracted {cell} at {style} wiring")
    return folder / "flat.spice"


# Make the cell's subcircuit from Magic's netlist
# Magic names the nets label0x, label1x and so on. Signoff's netlist of the run gives each its
# port, and ties the untied substrate, which Magic calls VSUBS, to ground.
def subcircuit(cell, flat, doubled=None):
    own = (RUN / "netlists" / f"{cell}.spice").read_text()
    header = re.search(rf"^\.subckt {cell} (.*)$", own, re.M)
    if not header:
        raise Failure(f"{RUN}/netlists/{cell}.spice: no subcircuit {cell}")
    ports = header.group(1).split()
    labels = {}
    for port in ports:
        found = set(re.findall(rf"\b{re.escape(port)}__(label\d+x)", own))
        if len(found) != 1:
            raise Failure(f"{cell}: port {port} has labels {sorted(found)} in signoff's netlist, not one")
        labels[port] = found.pop()
    lines = flat.read_text().splitlines()
    header = [number for number, line in enumerate(lines) if line.startswith(".subckt ")]
    if len(header) != 1 or sorted(lines[header[0]].split()[2:]) != sorted(labels.values()):
        raise Failure(f"{flat}: the subcircuit's ports are not {sorted(labels.values())}")
    untied = "Rsubstrate untied_substrate 0 1m" in own
    if untied != ("VSUBS" in flat.read_text()):
        raise Failure(f"{cell}: signoff's netlist and {flat} disagree on an untied substrate")
    text = []
    for line in lines:
        words = line.split()
        if line.startswith(".subckt "):
            line = f".subckt {cell} " + " ".join(labels[port] for port in ports)
            if untied:
                line += "\nRsubstrate VSUBS 0 1m"
        elif line.startswith(".ends"):
            line = f".ends {cell}"
        elif doubled and words and words[0].startswith("R"):
            nets = {word.split(".")[0] for word in words[1:3]}
            if len(nets) != 1 or len(words) != 4:
                raise Failure(f"{flat}: a resistor between nets: {line}")
            if nets == {labels[doubled]}:
                line = f"{words[0]} {words[1]} {words[2]} {2 * float(words[3]):.6g}"
        text.append(line)
    return "\n".join(text) + "\n"


# Run one deck of the crossings run with one cell replaced
def simulate(folder, bench, corner, cell, text, figures, wiring):
    source = RUN / "spec" / bench / corner
    folder.mkdir(parents=True)
    cells, count = re.subn(rf"^\.subckt {cell} .*?^\.ends[^\n]*\n", lambda match: text,
                           (source / "cells.spice").read_text(), flags=re.M | re.S)
    if count != 1:
        raise Failure(f"{source}/cells.spice: {count} subcircuits {cell}, not one")
    (folder / "cells.spice").write_text(cells)
    shutil.copy(source / "run.sp", folder / "run.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str((RUN / "spice").resolve()), PDK="sky130A",
                       OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    log = (folder / "run.log").read_text()
    bad = [line for line in log.splitlines() if BAD_LOG.search(line)]
    if result.returncode or bad:
        raise Failure(f"{folder}/run.log: ngspice exited {result.returncode}: {bad[:3]}")
    found = {}
    for figure in figures:
        printed = re.findall(rf"^{re.escape(figure)} = (\S+)$", log, re.M)
        if len(printed) != 1:
            raise Failure(f"{folder}/run.log: {len(printed)} values of {figure}, not one")
        try:
            found[figure] = float(printed[0])
        except ValueError:
            raise Failure(f"{folder}/run.log: {figure} = {printed[0]} is not a number")
    say(f"ran {bench} at {corner} with {cell} at {wiring}")
    return found


def resistance(flat):
    return sum(number(line.split()[3], flat) for line in flat.read_text().splitlines() if line.startswith("R"))


def main():
    if not CONFIG.is_file():
        raise Failure(f"no {CONFIG}: run this from the project's root")
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    say(f"wiring corners of {RUN} at commit {commit or 'unknown'}")
    corners, specs = read_config(CONFIG)
    corners = {corner["name"]: corner for corner in corners}
    for style, corner in COLUMNS:
        if corner not in corners:
            raise Failure(f"{CONFIG} has no corner {corner}")
        if style != "nominal" and corners[corner].get("res") != style:
            raise Failure(f"corner {corner} has res {corners[corner].get('res')!r}, not {style}")
    values = read_values()
    rows = specs
    for spec in rows:
        if not spec.get("cell") or spec.get("figure", "").count(".") != 1:
            raise Failure(f"{CONFIG}: row {spec.get('name')} names no cell and bench figure")
    cells = list(dict.fromkeys(spec["cell"] for spec in rows))
    if SOURCE_CELL not in cells:
        raise Failure(f"no row of {CONFIG} measures {SOURCE_CELL}, whose source wiring the study reruns")
    if not (RUN / "spice/.spiceinit").is_file():
        raise Failure(f"no {RUN}/spice/.spiceinit: run make crossings NAME=prims_sky130 first")
    shutil.rmtree(OUT, ignore_errors=True)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        def every(jobs):
            futures = {pool.submit(*job): key for key, job in jobs.items()}
            try:
                return {futures[future]: future.result() for future in concurrent.futures.as_completed(futures)}
            except BaseException:
                for future in futures:
                    future.cancel()
                raise

        # extract every cell at every style
        flats = every({(cell, style): (extract, cell, style) for cell in cells for style in STYLES})
        for cell in cells:
            nominal, high, low = (resistance(flats[cell, style]) for style in ("nominal", "high", "low"))
            if not high > nominal > low:
                raise Failure(f"{cell}: wire resistance {high:g}, {nominal:g}, {low:g} ohm at high, nominal, low")

        # rerun the decks
        jobs = {}
        runs = sorted({(style, corner) for style, corner in COLUMNS} | {("nominal", corner) for _, corner in COLUMNS})
        for cell in cells:
            own = [spec for spec in rows if spec["cell"] == cell]
            for bench in dict.fromkeys(spec["figure"].split(".")[0] for spec in own):
                figures = [spec["figure"].split(".")[1] for spec in own if spec["figure"].startswith(bench + ".")]
                for style, corner in runs:
                    text = subcircuit(cell, flats[cell, style])
                    folder = OUT / cell / style / corner / bench
                    jobs[cell, bench, style, corner] = (simulate, folder, bench, corner, cell, text, figures,
                                                        f"{style} wiring")
            if cell == SOURCE_CELL:
                for net in [None, *SOURCE_NETS]:
                    text = subcircuit(cell, flats[cell, "nominal"], doubled=net)
                    folder = OUT / cell / (f"nominal_{net}_doubled" if net else "nominal_drawn") / SOURCE_CORNER
                    wiring = f"nominal wiring, {net} doubled" if net else "nominal wiring, as drawn"
                    jobs[cell, net or "drawn"] = (simulate, folder / "tb_pair_ratio", "tb_pair_ratio", SOURCE_CORNER,
                                                  cell, text, [SOURCE_FIGURE], wiring)
        found = every(jobs)

    # figure of a row at a style and corner
    def figure(spec, style, corner):
        bench, name = spec["figure"].split(".")
        return found[spec["cell"], bench, style, corner][name]

    # check the nominal style against signoff
    worst, misses = None, []
    for spec in rows:
        for corner in sorted({corner for _, corner in COLUMNS}):
            if (spec["name"], corner) not in values:
                raise Failure(f"{RUN}/spec/values.csv: no value of {spec['name']} at {corner}")
            signoff = values[spec["name"], corner]
            difference = abs(figure(spec, "nominal", corner) - signoff)
            # Keep the first of equal differences, in the row's unit
            if worst is None or difference > worst[0]:
                worst = (difference, f"{difference:.2g} {spec.get('unit', '')}".strip(), f"{spec['name']} at {corner}")
            if difference > TOLERANCE * max(1, abs(signoff)):
                misses.append(f"{spec['name']} at {corner}: {figure(spec, 'nominal', corner):g} against signoff's {signoff:g}")
    if misses:
        raise Failure("the nominal style does not give signoff's figures: " + "; ".join(misses))
    say(f"nominal style: {len(rows)} rows at {len({corner for _, corner in COLUMNS})} corners agree with signoff's figures "
        f"within {TOLERANCE:g} %, the largest difference {worst[1]} ({worst[2]})")

    # print the tables
    say("")
    say("| row | limit | " + " | ".join(f"{style}, {corner}" for style, corner in COLUMNS) + " | status |")
    say("|---|---|" + "---|" * len(COLUMNS) + "---|")
    for spec in rows:
        figures = [figure(spec, style, corner) for style, corner in COLUMNS]
        if spec.get("stretch"):
            limit, status = "none (stretch)", "measured"
        else:
            bounds = [(key, words) for key, words in (("min", "at least"), ("max", "at most")) if key in spec]
            limit = ", ".join(f"{words} {spec[key]} {spec.get('unit', '')}".strip() for key, words in bounds)
            held = all(spec.get("min", -float("inf")) <= value <= spec.get("max", float("inf")) for value in figures)
            status = "pass" if held else "fail"
        say(f"| {spec['name']} | {limit} | " + " | ".join(f"{value:g}" for value in figures) + f" | {status} |")
    say("")
    say(f"| {SOURCE_CELL} source wiring at {SOURCE_CORNER}, nominal style | {SOURCE_FIGURE} (%) |")
    say("|---|---|")
    say(f"| as drawn | {found[SOURCE_CELL, 'drawn'][SOURCE_FIGURE]:g} |")
    for net in SOURCE_NETS:
        say(f"| resistors of {net} doubled | {found[SOURCE_CELL, net][SOURCE_FIGURE]:g} |")


try:
    main()
except (Failure, OSError, UnicodeDecodeError, subprocess.TimeoutExpired) as error:
    sys.exit(f"wiring corners: {error}")
