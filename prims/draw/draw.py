#!/usr/bin/env python3
# Random draw of generator options

import json
import os
import random
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130"

# Grid of -w and -l
# The kit's device generator draws sizes on 0.01 um, so a size between two of its steps is not drawn.
SIZE_GRID_UM = 0.01
SIZE_GRID_NM = round(SIZE_GRID_UM * 1000)

# Ranges of each profile
# table is the option tables' ranges. small keeps the cells that a row of 1000 um and the latch-up
# reach mostly admit, so that mirrors are drawn too.
PROFILES = {
    "table": {"w_max": 50, "l_max": 20, "ring_max": 5, "nf": (1, 16), "units": (1, 16),
              "branches": (2, 8), "step": (1, 50), "pair_ratio": (1, 50)},
    "small": {"w_max": 10, "l_max": 4, "ring_max": 5, "nf": (1, 8), "units": (1, 4),
              "branches": (2, 4), "step": (1, 8), "pair_ratio": (1, 16)},
}
DUMMIES = (0, 2)
CENTROID_ROWS = (1, 2)
PATTERNS = ("interdigitated", "centroid")
DIODE = (0, 1)
SHARE = ("source", "gate")

USAGE = """usage: prims/draw/draw.py run SEED [COUNT [PROFILE]]   draw, netlist and sign off COUNT sets (default 30)
       prims/draw/draw.py sample SEED COUNT [PROFILE]  print the sets only
       prims/draw/draw.py values SEED COUNT [PROFILE]  print COUNT draws of -ring, and of -w and -l for each role
       (PROFILE is table, the default, or small)
       prims/draw/draw.py read REPORT CELL...    print each cell's outcome from a report.json
       prims/draw/draw.py outcome LINE           print how a Magic run's outcome line is counted"""


class DrawError(Exception):
    pass


# Stop with a message
def fail(message):
    sys.exit(f"draw: {message}")


# Print at once
def say(text):
    print(text, flush=True)


# ---------------------------------------------------------------------------------------------
# Kit values

# Read the kit adapter
def read_kit():
    adapter = ROOT / "prims" / "kit" / f"{KIT}.tcl"
    script = f"""
source {{{adapter}}}
namespace eval ::krab::kit::{KIT} {{
    dict for {{role values}} $mos {{ puts "role $role [dict get $values wmin] [dict get $values lmin]" }}
    puts "ring_min [dict get $rules ring_min]"
    puts "grid [dict get $rules grid]"
    puts "tech $tech"
    puts "pdk $pdk"
}}
"""
    if not shutil.which("tclsh"):
        raise DrawError("tclsh is not on PATH: the kit adapter can't be read")
    run = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if run.returncode != 0:
        raise DrawError(f"the adapter {adapter.relative_to(ROOT)} can't be read: {run.stderr.strip()}")
    kit = {"roles": {}}
    for line in run.stdout.splitlines():
        words = line.split()
        try:
            if words[0] == "role" and len(words) == 4:
                kit["roles"][words[1]] = (to_nm(words[2]), to_nm(words[3]))
            elif words[0] in ("ring_min", "grid") and len(words) == 2:
                kit[words[0]] = to_nm(words[1])
            elif words[0] in ("tech", "pdk") and len(words) == 2:
                kit[words[0]] = words[1]
            else:
                raise ValueError
        except (IndexError, ValueError):
            raise DrawError(f"the adapter printed a line that is not understood: {line!r}")
    missing = [key for key in ("ring_min", "grid", "tech", "pdk") if key not in kit]
    if missing or not kit["roles"]:
        raise DrawError(f"the adapter gave no {', '.join(missing) or 'MOS role'}")
    return kit


# ---------------------------------------------------------------------------------------------
# Sampler

# Length in um as nm
def to_nm(text):
    value = float(text)
    if not 0 < value < 1e6:
        raise ValueError(text)
    return round(value * 1000)


# Length in nm as um
def um(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".")


# Draw a length on a grid
def size(rng, low_nm, high_nm, grid_nm):
    first = -(-low_nm // grid_nm)
    last = high_nm // grid_nm
    if first > last:
        raise DrawError(f"no {um(grid_nm)} um step lies between {um(low_nm)} and {um(high_nm)} um")
    return rng.randint(first, last) * grid_nm


# Draw one option set
def draw_set(rng, kit, generator, ranges):
    options = {}
    role = rng.choice(list(kit["roles"]))
    wmin, lmin = kit["roles"][role]
    options["device"] = role
    options["w"] = um(size(rng, wmin, ranges["w_max"] * 1000, SIZE_GRID_NM))
    options["l"] = um(size(rng, lmin, ranges["l_max"] * 1000, SIZE_GRID_NM))
    options["nf"] = str(rng.randint(*ranges["nf"]))

    # Draw the counts
    if generator == "mirror":
        branches = rng.randint(*ranges["branches"])
        options["ratio"] = ":".join(str(rng.randint(*ranges["step"])) for _ in range(branches))
        options["units"] = str(rng.randint(*ranges["units"]))
    else:
        options["units"] = str(rng.randint(*ranges["units"]))
        options["ratio"] = str(rng.randint(*ranges["pair_ratio"]))

    # Draw the pattern
    # An interdigitated pattern has one row, so its rows are not drawn.
    options["pattern"] = rng.choice(PATTERNS)
    options["rows"] = str(rng.randint(*CENTROID_ROWS)) if options["pattern"] == "centroid" else "1"
    options["dummies"] = str(rng.randint(*DUMMIES))
    if generator == "mirror":
        options["diode"] = str(rng.choice(DIODE))
    else:
        options["share"] = rng.choice(SHARE)
    options["ring"] = um(size(rng, kit["ring_min"], ranges["ring_max"] * 1000, kit["grid"]))
    return options


# Write the command line
def command(generator, cell, options):
    return " ".join([f"krab::{generator}", KIT, cell] + [f"-{name} {value}" for name, value in options.items()])


# Draw the sets
# Odd sets are mirrors and even sets pairs. A set's name does not depend on the count, so a longer
# draw starts with the sets of a shorter one.
def draw_sets(seed, count, kit, profile="table"):
    rng = random.Random(seed)
    prefix = "draw" if profile == "table" else f"draw_{profile}"
    sets = []
    for number in range(1, count + 1):
        generator = "mirror" if number % 2 else "pair"
        cell = f"{prefix}_{seed}_{number:02d}"
        sets.append((number, generator, cell, command(generator, cell, draw_set(rng, kit, generator, PROFILES[profile]))))
    return sets


# ---------------------------------------------------------------------------------------------
# Report reader

# First reason of an item
def first_reason(text):
    return text.split("; ")[0]


# Read each cell's outcome
# A check that could not run gives the item "run". In a report of one cell it is that cell's error.
def read_report(path, cells):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DrawError(f"{path}: {error}")
    items = {}
    for check in ("drc", "lvs"):
        try:
            items[check] = [(item["name"], item["status"], item["text"]) for item in report["checks"][check]["items"]]
        except (KeyError, TypeError) as error:
            raise DrawError(f"{path}: no {check} check with items ({error!r})")
        for name, status, text in items[check]:
            if not all(isinstance(field, str) for field in (name, status, text)):
                raise DrawError(f"{path}: a {check} item that is not three texts: {name!r}")
            if status not in ("pass", "fail", "error"):
                raise DrawError(f"{path}: {check} item {name} has the status {status!r}")
            if name == "run" and len(cells) > 1:
                raise DrawError(f"{path}: signoff's {check} check could not run: {text}")

    outcomes = {}
    for cell in cells:
        errors, failures = [], []
        for check in ("drc", "lvs"):
            own = [(name, status, text) for name, status, text in items[check]
                   if name.split("/")[0] == cell or name == "run"]
            if not own:
                raise DrawError(f"{path}: no {check} item of {cell}")
            rules = []
            for name, status, text in own:
                if status == "error":
                    errors.append(f"{check}: {text}")
                elif status == "fail" and check == "drc":
                    found = re.match(r"(\w+): (\d+) of '", text)
                    if "/" not in name or not found:
                        raise DrawError(f"{path}: drc item {name} is not a rule with a count: {text!r}")
                    rules.append(f"{name.split('/', 1)[1]} ({found[1]}, {found[2]})")
                elif status == "fail":
                    part = f"{name.split('/', 1)[1]}: " if "/" in name else ""
                    failures.append(f"lvs: {part}{first_reason(text)}")
            if rules:
                failures.append("drc: " + ", ".join(rules))
        if errors:
            outcomes[cell] = "error: " + "; ".join(errors)
        elif failures:
            outcomes[cell] = "; ".join(failures)
        else:
            outcomes[cell] = "clean"
    return outcomes


# ---------------------------------------------------------------------------------------------
# Drawing, netlisting and sign-off

MAGIC_SCRIPT = r"""
proc tell {text} {
    set channel [open $::outcome w]
    puts $channel [string map {\n { } \t { }} $text]
    close $channel
}
if {[catch {
    foreach generator {guardring mirror pair} { source [file join $root prims $generator.tcl] }
    set krab::build $build
} message]} {
    tell "broken $message"
    quit -noprompt
}
if {[catch $command result]} {
    tell "raised $result"
} elseif {[catch {
    file mkdir $gds_dir
    load $cell
    gds write [file join $gds_dir $cell.gds]
} message]} {
    tell "raised gds write: $message"
} else {
    tell "drawn [dict get $result bbox]"
}
quit -noprompt
"""


# Draw one set in its own Magic
# A crash of Magic on one set is that set's outcome, so the other sets are still drawn. A drawn
# cell's message is its size.
def draw_cell(kit, build, cell, text):
    magicrc = Path(os.environ["PDK_ROOT"]) / kit["pdk"] / "libs.tech" / "magic" / f"{kit['tech']}.magicrc"
    script = build / f"{cell}.tcl"
    outcome = build / f"{cell}.outcome"
    values = {"cell": cell, "outcome": outcome, "root": ROOT, "build": build, "command": text,
              "gds_dir": build / KIT / "gds"}
    script.write_text(f"# Draw {cell}\n" + "".join(f"set {name} {{{value}}}\n" for name, value in values.items())
                      + MAGIC_SCRIPT)
    with open(build / f"{cell}.magic.out", "w") as log:
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                             stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    try:
        line = outcome.read_text().rstrip("\n")
    except OSError:
        return "error", f"Magic exited {run.returncode} before it wrote an outcome (log {cell}.magic.out)"
    return outcome_of(line, outcome)


# Read a Magic run's outcome line
# A refusal names an option, or the row length that several options make.
def outcome_of(line, source="the outcome"):
    word, _, message = line.partition(" ")
    if word == "broken":
        raise DrawError(f"Magic could not load the generators: {message}")
    bbox = message.split()
    if word == "drawn" and len(bbox) == 4 and all(re.fullmatch(r"-?[0-9.]+", x) for x in bbox):
        x1, y1, x2, y2 = map(float, bbox)
        return "drawn", f"{x2 - x1:g} by {y2 - y1:g} um"
    if word == "raised" and (message.startswith("option -") or message.startswith("row length: ")):
        return "refused", message
    if word == "raised":
        return "error", message
    raise DrawError(f"{source} holds a line that is not understood: {line!r}")


# Netlist one cell
def netlist_cell(build, cell):
    run = subprocess.run([str(ROOT / "prims" / "netlist.sh"), KIT, cell], capture_output=True, text=True,
                         cwd=ROOT, env=dict(os.environ, KRAB_BUILD=str(build)))
    if run.returncode == 0:
        return ""
    lines = run.stderr.strip().splitlines() or [f"exit {run.returncode}"]
    return lines[0].removeprefix("netlist.sh: ")


# Sign off one cell's DRC and LVS
# Each cell has a run of its own, so that a tool that times out or crashes on one large cell
# gives that cell's outcome and leaves the other cells judged.
def sign_off(seed, build, cell):
    config = build / f"{cell}.toml"
    where = build.relative_to(ROOT) / KIT
    config.write_text(f"""# Random draw {seed}, written by prims/draw/draw.py
kind = "analog"
kit = "{KIT}"
name = "{cell}"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["{cell}"]
layout = "{where}/gds/{{cell}}.gds"
schematic = "{where}/netlist/{{cell}}.spice"
""")
    say(f"draw {seed}: signoff run {config.relative_to(ROOT)} --only drc,lvs")
    out = build / f"{cell}.signoff.out"
    with open(out, "w") as log:
        run = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"],
                             stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    lines = out.read_text().strip().splitlines()
    say(f"draw {seed}: signoff exited {run.returncode}: {lines[-1] if lines else 'no output'}")
    if run.returncode not in (0, 1):
        raise DrawError(f"signoff could not run (exit {run.returncode}); its output is in {out.relative_to(ROOT)}")
    return ROOT / "build" / "signoff" / cell / "report.json"


# Name the commit
def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    if head.returncode != 0:
        raise DrawError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=ROOT).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# Escape a table cell
def escaped(text):
    return text.replace("|", "\\|")


# Run the whole draw
def run(seed, count, profile="table"):
    started = time.monotonic()
    for tool in ("magic", "xschem", "signoff", "git"):
        if not shutil.which(tool):
            raise DrawError(f"{tool} is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise DrawError("PDK_ROOT is not set")
    kit = read_kit()
    at = commit()
    sets = draw_sets(seed, count, kit, profile)
    name = str(seed) if profile == "table" else f"{profile}_{seed}"
    make = f"make draw SEED={seed} COUNT={count}" + ("" if profile == "table" else f" PROFILE={profile}")

    # Print the sets
    say(f"draw {seed}: {count} sets of profile {profile} at commit {at}")
    for number, generator, cell, text in sets:
        say(f"  {number:>3}  {text}")

    # Start from an empty build folder
    build = ROOT / "build" / "draw" / name
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)

    # Draw and netlist each set
    outcomes, drawn = {}, []
    for number, generator, cell, text in sets:
        begun = time.monotonic()
        kind, message = draw_cell(kit, build, cell, text)
        if kind == "drawn":
            complaint = netlist_cell(build, cell)
            if complaint:
                kind, message = "error", f"netlist: {complaint}"
            else:
                drawn.append(cell)
        if kind != "drawn":
            outcomes[cell] = f"{kind}: {message}"
        say(f"draw {seed}: set {number} of {count}, {cell}: "
            f"{outcomes.get(cell, f'drawn ({message}) and netlisted')}, {time.monotonic() - begun:.0f} s")

    # Sign off the drawn cells, one at a time
    for cell in drawn:
        begun = time.monotonic()
        outcomes[cell] = read_report(sign_off(seed, build, cell), [cell])[cell]
        say(f"draw {seed}: {cell}: {outcomes[cell]}, {time.monotonic() - begun:.0f} s")

    # Score the draw
    clean = sum(outcomes[cell] == "clean" for _, _, cell, _ in sets)
    refused = sum(outcomes[cell].startswith("refused:") for _, _, cell, _ in sets)
    score = f"draw {seed}: {clean} of {count} clean in DRC and LVS, {refused} refused, {count - clean - refused} failed"
    seconds = time.monotonic() - started
    lines = [f"# Random draw {seed}, profile {profile}", "",
             f"Made by `{make}` at commit {at}, in {seconds:.0f} s.", "",
             "| set | generator | command | outcome |", "|---|---|---|---|"]
    for number, generator, cell, text in sets:
        lines.append(f"| {number} | {generator} | `{text}` | {escaped(outcomes[cell])} |")
    lines += ["", score]
    (build / "score.md").write_text("\n".join(lines) + "\n")
    say("\n".join(lines))
    say(f"draw {seed}: wrote {(build / 'score.md').relative_to(ROOT)}")


# ---------------------------------------------------------------------------------------------
# Command line

# Read a whole number
def whole(text, what, least):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < least:
        fail(f"{what} '{text}' is not a whole number of at least {least}")
    return int(text)


# Read the profile
def profile_of(rest):
    profile = rest[0] if rest else "table"
    if profile not in PROFILES:
        fail(f"PROFILE '{profile}' is not one of: {', '.join(PROFILES)}")
    return profile


# Pick the mode
def main(arguments):
    if not arguments:
        fail(USAGE)
    mode, rest = arguments[0], arguments[1:]
    try:
        if mode == "run" and len(rest) in (1, 2, 3):
            run(whole(rest[0], "SEED", 0), whole(rest[1], "COUNT", 1) if len(rest) >= 2 else 30,
                profile_of(rest[2:]))
        elif mode == "sample" and len(rest) in (2, 3):
            sets = draw_sets(whole(rest[0], "SEED", 0), whole(rest[1], "COUNT", 1), read_kit(), profile_of(rest[2:]))
            for number, generator, cell, text in sets:
                print(f"{number} {generator} {text}")
        elif mode == "values" and len(rest) in (2, 3):
            seed, count = whole(rest[0], "SEED", 0), whole(rest[1], "COUNT", 1)
            profile = PROFILES[profile_of(rest[2:])]
            kit = read_kit()
            rng = random.Random(seed)
            ranges = [("ring", kit["ring_min"], profile["ring_max"] * 1000, kit["grid"])]
            for role, (wmin, lmin) in kit["roles"].items():
                ranges += [(f"w {role}", wmin, profile["w_max"] * 1000, SIZE_GRID_NM),
                           (f"l {role}", lmin, profile["l_max"] * 1000, SIZE_GRID_NM)]
            for what, low, high, grid in ranges:
                print(what, " ".join(um(size(rng, low, high, grid)) for _ in range(count)))
        elif mode == "outcome" and len(rest) == 1:
            kind, message = outcome_of(rest[0])
            print(f"{kind}: {message}")
        elif mode == "read" and len(rest) >= 2:
            for cell, outcome in read_report(rest[0], rest[1:]).items():
                print(f"{cell}: {outcome}")
        else:
            fail(USAGE)
    except DrawError as error:
        fail(str(error))


main(sys.argv[1:])
