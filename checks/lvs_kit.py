# Kit's KLayout LVS of a gallery

import argparse
import concurrent.futures
import os
import re
import shutil
import signal
import subprocess
import sys
import time

ME = "lvs-kit"
KIT_FOLDERS = {"sg13g2": "ihp-sg13g2"}
RUNNER = "libs.tech/klayout/tech/lvs/run_lvs.py"
MAX_JOBS = 4
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The deck's own verdict lines in its log
LOG_MATCH = "Congratulations! Netlists match."
LOG_MISMATCH = "ERROR : Netlists don't match"


class Stop(Exception):
    pass


# Read the arguments
def arguments():
    parser = argparse.ArgumentParser(prog="checks/lvs_kit.py", description="Kit's KLayout LVS of a gallery")
    parser.add_argument("kit")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--gds")
    parser.add_argument("--netlist")
    parser.add_argument("--out")
    parser.add_argument("--runner")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--timeout", type=float, default=600.0)
    return parser.parse_args()


# Check the kit, the tools and the options
def setup(options):
    if options.kit not in KIT_FOLDERS:
        raise Stop(f"the kit's KLayout LVS serves sg13g2 only, not '{options.kit}'")
    if not 1 <= options.jobs <= MAX_JOBS:
        raise Stop(f"--jobs is {options.jobs}: give 1 to {MAX_JOBS} parallel jobs")
    if not options.timeout > 0:
        raise Stop(f"--timeout is {options.timeout}: give a time-out in seconds above 0")

    if options.runner is None:
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise Stop("PDK_ROOT is not set, so the kit's run_lvs.py cannot be found")
        options.runner = os.path.join(pdk_root, KIT_FOLDERS[options.kit], RUNNER)
    options.runner = os.path.abspath(options.runner)
    if not os.path.isfile(options.runner):
        raise Stop(f"the kit's LVS runner {options.runner} does not exist")
    if shutil.which("klayout") is None:
        raise Stop("klayout is not on PATH, and the kit's runner calls it")
    try:
        import klayout.db  # noqa: F401
    except ImportError as error:
        raise Stop(f"{sys.executable} has no klayout module ({error}), so no report can be read")

    build = os.path.join(ROOT, "build")
    options.gds = os.path.abspath(options.gds or os.path.join(build, options.kit, "gds"))
    options.netlist = os.path.abspath(options.netlist or os.path.join(build, options.kit, "netlist"))
    options.out = os.path.abspath(options.out or os.path.join(build, "lvs_kit", options.kit))


# Name the cells
# A cell is every GDS and every netlist of the gallery, so a cell that lacks one of them fails.
def cells(options):
    if options.cells:
        names = options.cells
    else:
        names = set()
        for folder, suffix in ((options.gds, ".gds"), (options.netlist, ".spice")):
            if os.path.isdir(folder):
                names.update(f[: -len(suffix)] for f in os.listdir(folder) if f.endswith(suffix))
        names = sorted(names)
    if not names:
        raise Stop(f"no cell at all: no .gds in {options.gds} and no .spice in {options.netlist}")
    for name in names:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
            raise Stop(f"'{name}' is not a cell name (letters, digits and _, not starting with a digit)")
    return names


# Show a path from the repository's root
def shown(path):
    relative = os.path.relpath(path, ROOT)
    return path if relative.startswith("..") else relative


# First error line of the runner's output
def first_error(text):
    for line in text.splitlines():
        if "ERROR" in line and "KLayout run failed" not in line:
            return re.sub(r"^.*?ERROR\s*:?\s*", "", line.strip())[:300]
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1][:300] if lines else "no output"


# Run the kit's runner on one cell
# The runner exits 0 on a mismatch, so only its log and report give the verdict. Its own session
# is killed on a time-out, as the runner starts klayout through a shell.
def run_runner(cell, gds, netlist, folder, options):
    command = [
        sys.executable, options.runner,
        f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={folder}",
        f"--topcell={cell}", "--run_mode=deep",
    ]
    with open(os.path.join(folder, "run_lvs.out"), "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            status = process.wait(timeout=options.timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise Stop(f"the kit's runner timed out after {options.timeout:g} s")
    if status != 0:
        with open(os.path.join(folder, "run_lvs.out"), errors="replace") as out:
            text = out.read()
        raise Stop(f"the kit's runner exited with status {status}: {first_error(text)}")


# Name a device with its primary parameters
def device_text(device):
    if device is None:
        return "none"
    klass = device.device_class()
    values = [f"{p.name}={device.parameter(p.id()):g}"
              for p in klass.parameter_definitions() if p.is_primary]
    return f"{device.expanded_name()} {klass.name} {' '.join(values)}".strip()


# List what the deck's report finds wrong
def read_report(cell, report):
    import klayout.db as db

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(report)
    except Exception as error:
        raise Stop(f"the report {os.path.basename(report)} cannot be read: {str(error)[:200]}")
    xref = lvs.xref()
    if xref is None:
        raise Stop(f"the report {os.path.basename(report)} has no comparison")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise Stop(f"the report {os.path.basename(report)} compares no circuit")

    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    top = [p for p in pairs if p.first() is not None and p.first().name == cell]
    problems = []
    if not top or top[0].second() is None:
        problems.append(f"the schematic netlist has no circuit that pairs with the layout's {cell}")

    # Collect what differs in each circuit
    for pair in pairs:
        if pair.status() in good:
            continue
        layout, schematic = pair.first(), pair.second()
        if layout is None or schematic is None:
            side = "layout" if layout is not None else "schematic"
            name = (layout or schematic).name
            problems.append(f"{side} circuit {name} has no partner")
            continue
        unpaired_schematic, unpaired_layout, differ = [], [], []
        for device in xref.each_device_pair(pair):
            if device.status() in good:
                continue
            if device.first() is None:
                unpaired_schematic.append(device_text(device.second()))
            elif device.second() is None:
                unpaired_layout.append(device_text(device.first()))
            else:
                differ.append(f"layout {device_text(device.first())} against schematic "
                              f"{device_text(device.second())}")
        nets = sum(1 for n in xref.each_net_pair(pair) if n.status() not in good)
        pins = sum(1 for p in xref.each_pin_pair(pair) if p.status() not in good)
        if unpaired_schematic:
            problems.append(f"{len(unpaired_schematic)} schematic device(s) without layout partner "
                            f"({'; '.join(unpaired_schematic[:3])})")
        if unpaired_layout:
            problems.append(f"{len(unpaired_layout)} layout device(s) without schematic partner "
                            f"({'; '.join(unpaired_layout[:3])})")
        if differ:
            problems.append(f"{len(differ)} device pair(s) differ ({'; '.join(differ[:3])})")
        if nets:
            problems.append(f"{nets} net(s) unmatched")
        if pins:
            problems.append(f"{pins} pin(s) unmatched")
        if not (unpaired_schematic or unpaired_layout or differ or nets or pins):
            problems.append(f"circuit {layout.name} does not match")

    # Add the deck's error messages
    # The klayout module does not give the messages of a circuit pair, such as a port name
    # mismatch, so they are read from the report's text.
    with open(report, errors="replace") as f:
        text = f.read()
    messages = [re.sub(r"\\(.)", r"\1", m)[:200]
                for m in re.findall(r"M\(E B\('((?:[^'\\]|\\.)*)'\)\)", text)]
    problems.extend(messages[:3])
    if len(messages) > 3:
        problems.append(f"{len(messages) - 3} more error message(s) in {os.path.basename(report)}")
    return problems


# Check one cell
def check_cell(cell, options):
    start = time.time()
    gds = os.path.join(options.gds, cell + ".gds")
    netlist = os.path.join(options.netlist, cell + ".spice")
    folder = os.path.join(options.out, cell)
    try:
        if not os.path.isfile(gds):
            raise Stop(f"no GDS {shown(gds)}")
        if not os.path.isfile(netlist):
            raise Stop(f"no netlist {shown(netlist)}")

        # Make an empty run folder
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)

        run_runner(cell, gds, netlist, folder, options)

        # Read the deck's log
        log = os.path.join(folder, cell + ".log")
        report = os.path.join(folder, cell + ".lvsdb")
        if not os.path.isfile(log):
            raise Stop(f"the runner wrote no log {cell}.log")
        with open(log, errors="replace") as f:
            text = f.read()
        said_match, said_mismatch = LOG_MATCH in text, LOG_MISMATCH in text
        if said_match == said_mismatch:
            raise Stop(f"the deck's log {cell}.log gives no single verdict")
        if not os.path.isfile(report):
            raise Stop(f"the runner wrote no report {cell}.lvsdb")

        # Read the report and compare it with the log
        problems = read_report(cell, report)
        seconds = time.time() - start
        if said_match and problems:
            raise Stop(f"the deck's log says match but its report says: {'; '.join(problems)}")
        if said_match:
            return "match", f"the deck's log and report agree, {seconds:.0f} s"
        if not problems:
            problems = ["the deck's log says the netlists don't match, its report names no difference"]
        return "mismatch", "; ".join(problems)
    except Stop as stop:
        return "failed", str(stop)
    except Exception as error:
        return "failed", f"the check itself raised {type(error).__name__}: {error}"


def main():
    options = arguments()
    try:
        setup(options)
        names = cells(options)
    except Stop as stop:
        print(f"{ME}: {stop}", flush=True)
        return 2

    # Run the cells
    start = time.time()
    jobs = min(options.jobs, len(names))
    print(f"{ME} {options.kit}: {len(names)} cell(s), {jobs} job(s), the kit's run_lvs.py in deep mode, "
          f"folders in {shown(options.out)}", flush=True)
    verdicts = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(check_cell, name, options): name for name in names}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            verdict, reason = future.result()
            verdicts[name] = verdict
            print(f"{ME}: {name}: {verdict}: {reason}", flush=True)

    # Summarize
    count = {v: sum(1 for x in verdicts.values() if x == v) for v in ("match", "mismatch", "failed")}
    print(f"{ME} {options.kit}: {len(names)} cells, {count['match']} match, {count['mismatch']} mismatch, "
          f"{count['failed']} failed, {time.time() - start:.0f} s", flush=True)
    return 0 if count["match"] == len(names) else 1


if __name__ == "__main__":
    sys.exit(main())
