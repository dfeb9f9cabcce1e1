#!/bin/sh
# Netlister of cells and benches

set -u

me=netlist.sh
fail() { echo "$me: $*" >&2; exit 1; }

# Read the arguments
bench=0
if [ "${1:-}" = --bench ]; then bench=1; shift; fi
[ $# -ge 2 ] || fail "usage: prims/netlist.sh KIT CELL...  or  prims/netlist.sh --bench KIT TB...  (KIT is sky130 or sg13g2)"
kit=$1
shift
case $kit in
    sky130) pdk=sky130A ;;
    sg13g2) pdk=ihp-sg13g2 ;;
    *) fail "unknown kit '$kit': the kit is sky130 or sg13g2" ;;
esac

# Check the tools and the kit
command -v xschem >/dev/null 2>&1 || fail "xschem is not on PATH: no netlist can be written"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
xschemrc=$PDK_ROOT/$pdk/libs.tech/xschem/xschemrc
[ -f "$xschemrc" ] || fail "the $kit xschemrc $xschemrc does not exist"
[ -n "${HOME:-}" ] || fail "HOME is not set (xschem needs \$HOME/.xschem)"
# Create the $HOME/.xschem that xschem needs
mkdir -p "$HOME/.xschem" || fail "cannot create $HOME/.xschem"

# Find the folders
root=$(cd "$(dirname "$0")/.." && pwd) || fail "cannot find the repository folder"
build=${KRAB_BUILD:-$root/build}
# Make the build folder absolute, because xschem runs in a scratch folder
case $build in /*) ;; *) build=$PWD/$build ;; esac
schdir=$build/$kit/xschem
netdir=$build/$kit/netlist
mkdir -p "$netdir" || fail "cannot create $netdir"

# Make a scratch folder
scratch=$(mktemp -d "${TMPDIR:-/tmp}/krab_netlist.XXXXXX") || fail "cannot make a scratch folder"
trap 'rm -rf "$scratch"' EXIT
trap 'exit 1' HUP INT TERM

# Pin names of a symbol in netlist order
# xschem sorts the pins by sim_pinnumber when every pin has one, else keeps file order. The
# insertion sort keeps equal numbers in file order, as xschem does.
sym_ports() {
    awk '
        /^B 5 / {
            a = $0; sub(/^[^{]*\{/, "", a)
            name = ""; num = ""
            if (match(a, /(^|[ \t])name=[^ \t}]+/)) { name = substr(a, RSTART, RLENGTH); sub(/.*name=/, "", name) }
            if (match(a, /(^|[ \t])sim_pinnumber=[0-9.]+/)) { num = substr(a, RSTART, RLENGTH); sub(/.*=/, "", num) }
            n++; nm[n] = name; pn[n] = num; if (num == "") all = 0
        }
        BEGIN { all = 1 }
        END {
            if (all && n > 0) {
                for (i = 2; i <= n; i++) {
                    j = i; while (j > 1 && pn[j - 1] + 0 > pn[j] + 0) {
                        t = pn[j]; pn[j] = pn[j - 1]; pn[j - 1] = t
                        t = nm[j]; nm[j] = nm[j - 1]; nm[j - 1] = t; j--
                    }
                }
            }
            s = ""; for (i = 1; i <= n; i++) s = s (i > 1 ? " " : "") nm[i]
            print s
        }' "$1"
}

# Run xschem on one schematic into the scratch folder
# Sets spice to the file written. The netlist is checked, not the exit code, because xschem exits 0
# when a symbol is missing and writes an 'IS MISSING' comment for the device. It runs in the scratch
# folder, as a kit's xschemrc may name folders relative to the working folder.
run_xschem() {
    name=$1; sch=$2; tcl=$3; what=$4
    log=$scratch/$name.log
    (cd "$scratch" && PDK=$pdk XSCHEM_USER_LIBRARY_PATH=$schdir \
        xschem -n -s -q -x --rcfile "$xschemrc" --tcl "$tcl" \
            -o "$scratch" -N "$name.spice" "$sch") >"$log" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        echo "$me: $name: xschem exited with status $status:" >&2; cat "$log" >&2; return 1
    fi
    spice=$scratch/$name.spice
    [ -s "$spice" ] || { echo "$me: $name: xschem wrote no $what:" >&2; cat "$log" >&2; return 1; }
    if grep -q 'IS MISSING' "$spice"; then
        echo "$me: $name: xschem did not find a symbol:" >&2; grep 'IS MISSING' "$spice" >&2; return 1
    fi
    return 0
}

# Netlist one cell
netlist_one() {
    cell=$1
    out=$netdir/$cell.spice
    rm -f "$out"
    case $cell in
        ''|[0-9]*|*[!A-Za-z0-9_]*) echo "$me: $cell: a cell name is letters, digits and _, not starting with a digit" >&2; return 1 ;;
    esac
    sch=$schdir/$cell.sch
    sym=$schdir/$cell.sym
    [ -f "$sch" ] || { echo "$me: $cell: schematic $sch does not exist" >&2; return 1; }
    [ -f "$sym" ] || { echo "$me: $cell: symbol $sym does not exist (it gives the .subckt pin order)" >&2; return 1; }
    ports=$(sym_ports "$sym")
    [ -n "$ports" ] || { echo "$me: $cell: $sym has no pins" >&2; return 1; }

    # Count devices in the schematic
    # Symbols from xschem's own devices/ folder are pins and labels, not devices.
    ndev=$(grep -c '^C {' "$sch")
    nlabels=$(grep -c '^C {devices/' "$sch")
    ndev=$((ndev - nlabels))

    # Run xschem
    run_xschem "$cell" "$sch" 'set lvs_netlist 1; set undo_type memory' netlist || return 1

    # Read the top .subckt
    # Continuation lines are joined first.
    result=$(awk -v cell="$cell" '
        { line = $0; sub(/\r$/, "", line) }
        /^\+/ { if (n) { cur = cur " " substr(line, 2) }; next }
        { if (n) flush(); cur = line; n = 1 }
        END { if (n) flush(); print (sub_line == "" ? "NOSUBCKT" : sub_line) "\t" devs "\t" (ends ? "ENDS" : "NOENDS") }
        function flush(  w, l) {
            l = cur; gsub(/[ \t]+/, " ", l); sub(/^ /, "", l); sub(/ $/, "", l)
            if (state == 0 && tolower(l) ~ /^\.subckt /) {
                split(l, w, " ")
                if (w[2] == cell) { sub_line = l; state = 1 }
            } else if (state == 1) {
                if (tolower(l) ~ /^\.ends( |$)/) { ends = 1; state = 2 }
                else if (l != "" && l !~ /^[*.]/) devs++
            }
        }
        BEGIN { devs = 0; state = 0; ends = 0 }' "$spice")
    subline=$(printf '%s\n' "$result" | cut -f1)
    ndevline=$(printf '%s\n' "$result" | cut -f2)
    ends=$(printf '%s\n' "$result" | cut -f3)
    if [ "$subline" = NOSUBCKT ]; then
        echo "$me: $cell: the netlist has no '.subckt $cell' line:" >&2; cat "$spice" >&2; return 1
    fi
    if [ "$subline" != ".subckt $cell $ports" ]; then
        echo "$me: $cell: the netlist's '$subline' differs from '.subckt $cell $ports' (the pins of $cell.sym)" >&2
        return 1
    fi
    if [ "$ends" != ENDS ]; then
        echo "$me: $cell: no .ends after '.subckt $cell' in the netlist" >&2; return 1
    fi
    if [ "$ndevline" -lt "$ndev" ]; then
        echo "$me: $cell: fewer device lines in the netlist ($ndevline) than devices in $cell.sch ($ndev):" >&2
        cat "$spice" >&2; return 1
    fi

    # Keep the netlist
    mv "$spice" "$out" || { echo "$me: $cell: cannot write $out" >&2; return 1; }
    echo "$me: wrote $out ($ndevline devices, .subckt $cell $ports)"
    return 0
}

# Netlist one bench as a simulation deck
bench_one() {
    tb=$1
    benchdir=$build/$kit/bench
    out=$benchdir/$tb.spice
    rm -f "$out"
    case $tb in
        ''|[0-9]*|*[!A-Za-z0-9_]*) echo "$me: $tb: a bench name is letters, digits and _, not starting with a digit" >&2; return 1 ;;
    esac
    sch=$root/prims/bench/$tb.sch
    [ -f "$sch" ] || { echo "$me: $tb: bench $sch does not exist" >&2; return 1; }
    mkdir -p "$benchdir" || { echo "$me: cannot create $benchdir" >&2; return 1; }

    # Run xschem and keep the deck
    run_xschem "$tb" "$sch" 'set undo_type memory' deck || return 1
    mv "$spice" "$out" || { echo "$me: $tb: cannot write $out" >&2; return 1; }
    echo "$me: wrote $out"
    return 0
}

# Try every cell, fail if any failed
failed=0
for cell in "$@"; do
    if [ $bench -eq 1 ]; then bench_one "$cell" || failed=1; else netlist_one "$cell" || failed=1; fi
done
exit $failed
