# Stand-in for the kit's LVS runner

import os
import sys
import time

# Read the runner's options
options = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
folder = options["run_dir"]
cell = options["topcell"]
mode = os.environ.get("LVS_KIT_STUB_MODE", "")
print(f"runner_stub: mode {mode}, cell {cell}", flush=True)


# Write one file of the run folder
def write(name, text):
    with open(os.path.join(folder, name), "w") as f:
        f.write(text)


# Act out the mode
if mode == "silent":
    sys.exit(0)
elif mode == "crash":
    print("ERROR: runner_stub stops as a crashed runner would", flush=True)
    sys.exit(3)
elif mode == "log_only":
    write(f"{cell}.log", "INFO : Congratulations! Netlists match.\n")
elif mode == "garbled_report":
    write(f"{cell}.log", "INFO : Congratulations! Netlists match.\n")
    write(f"{cell}.lvsdb", "#%lvsdb-klayout\nJ(\n W(\x01 unterminated\n")
elif mode == "no_verdict":
    write(f"{cell}.log", "LVS Total Run time 1.0 seconds\n")
    write(f"{cell}.lvsdb", "#%lvsdb-klayout\n")
elif mode == "hang":
    time.sleep(60)
else:
    print(f"runner_stub: unknown mode '{mode}'", flush=True)
    sys.exit(9)
