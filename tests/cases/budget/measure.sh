#!/usr/bin/env bash
# Model-load time per kit

set -u
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../../.." && pwd)

# Deck folder, moved by the tests
here=${BUDGET_DECKS:-$root/tests/cases/budget}
: "${PDK_ROOT:?PDK_ROOT is not set: it names the folder that holds the kits}"

# Run ngspice on one thread
export PDK_ROOT OMP_NUM_THREADS=1

# Cases: name | deck, or signoff:CONFIG:RUNS | init file for .spiceinit, or - | what is loaded
cases=(
  "sky130_combined_lib|sky130_combined_lib_tt.spice|$PDK_ROOT/sky130A/libs.tech/combined/spinit|.lib combined/sky130.lib.spice tt"
  "sky130_combined_files|sky130_combined_files_tt.spice|$PDK_ROOT/sky130A/libs.tech/combined/spinit|the 13 files of that tt section, .include each"
  "sky130_ngspice_lib|sky130_ngspice_lib_tt.spice|$PDK_ROOT/sky130A/libs.tech/ngspice/spinit|.lib ngspice/sky130.lib.spice tt"
  "sky130_ngspice_files|sky130_ngspice_files_tt.spice|$PDK_ROOT/sky130A/libs.tech/ngspice/spinit|the 4 files of that tt section, .include each"
  "sg13g2_lib|sg13g2_lib_tt.spice|$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit|.lib cornerMOSlv mos_tt, cornerHBT hbt_typ, cornerRES res_typ, cornerCAP cap_typ"
  "signoff_sky130|signoff:standin_sky130.toml:15|-|signoff sim, per run: 5 corners x 3 temperatures (kit sky130)"
  "signoff_sg13g2|signoff:standin_sg13g2.toml:15|-|signoff sim, per run: 5 corners x 3 temperatures (kit ihp-sg13g2)"
  "signoff_sky130_mc|signoff:standin_sky130_mc.toml:40|-|signoff sim, per run: 40 mismatch samples at tt (kit sky130)"
)

# Fail the whole measurement on any broken run
die() { echo "measure.sh: $*" >&2; exit 1; }

# Print the usage
usage() {
  cat <<'EOF'
usage: tests/cases/budget/measure.sh [REPEATS]          every case REPEATS times (default 5), then the table
       tests/cases/budget/measure.sh --one CASE         one run of one case, prints 'wall_s user_s'
       tests/cases/budget/measure.sh --stats V1 V2 ...  prints 'median min max' of the values
EOF
}

# Median, least and greatest
# An even count's median is the mean of the two middle values.
stats() {
  [ $# -gt 0 ] || die "stats: no values"
  local v
  for v in "$@"; do
    [[ $v =~ ^[0-9]+(\.[0-9]+)?$ ]] || die "stats: not a number: '$v'"
  done
  printf '%s\n' "$@" | sort -g | awk '{ a[NR] = $1 }
    END { m = (NR % 2) ? a[(NR + 1) / 2] : (a[NR / 2] + a[NR / 2 + 1]) / 2
          printf "%.3f %.3f %.3f\n", m, a[1], a[NR] }'
}

# Elapsed time in seconds
to_seconds() {
  awk -v t="$1" 'BEGIN { n = split(t, p, ":"); s = 0; for (i = 1; i <= n; i++) s = s * 60 + p[i]; printf "%.2f\n", s }'
}

# Read /usr/bin/time's report
read_time() {
  local wall user
  wall=$(awk '/Elapsed \(wall clock\) time/ { print $NF }' "$1")
  user=$(awk '/User time \(seconds\)/ { print $NF }' "$1")
  [[ $wall =~ ^[0-9:.]+$ && $user =~ ^[0-9.]+$ ]] || die "can't read /usr/bin/time's report ($1)"
  awk -v w="$(to_seconds "$wall")" -v u="$user" -v n="$2" 'BEGIN { printf "%.3f %.3f\n", w / n, u / n }'
}

# Find a case's row
case_row() {
  local c
  for c in "${cases[@]}"; do
    [ "${c%%|*}" = "$1" ] && { echo "$c"; return 0; }
  done
  die "unknown case '$1' (cases: $(for c in "${cases[@]}"; do printf '%s ' "${c%%|*}"; done))"
}

# Run one case in a fresh folder
one() {
  local row name deck init dir rc
  row=$(case_row "$1") || exit 1
  IFS='|' read -r name deck init _ <<<"$row"
  [ -x /usr/bin/time ] || die "/usr/bin/time is missing"
  command -v ngspice >/dev/null || die "ngspice is not on PATH"
  dir=$(mktemp -d "${TMPDIR:-/tmp}/budget.XXXXXX") || die "no scratch folder"
  if [[ $deck == signoff:* ]]; then
    # Run signoff on one core
    # Its run folders are left under build/signoff, and their count divides the time.
    local spec=${deck#signoff:} cfg runs out n want
    cfg=tests/cases/budget/${spec%%:*}; want=${spec##*:}
    command -v signoff >/dev/null || die "signoff is not on PATH"
    command -v taskset >/dev/null || die "taskset is missing"
    [ -r "$root/$cfg" ] || die "$name: $cfg is missing"
    runs=$root/build/signoff/$(basename "$cfg" .toml).sim.op/spec/op
    ( cd "$root" && /usr/bin/time -v -o "$dir/time.txt" taskset -c 0 signoff sim "$cfg" op --schematic >"$dir/run.log" 2>&1 )
    rc=$?
    [ $rc -eq 0 ] || { tail -5 "$dir/run.log" >&2; die "$name: signoff sim exited $rc (log: $dir/run.log)"; }
    # Count the runs, each with its figure
    n=0
    for out in "$runs"/*/run.log; do
      grep -q '^id_ua = [-+0-9.eE]*$' "$out" || die "$name: $out holds no id_ua"
      n=$((n + 1))
    done
    [ "$n" -eq "$want" ] || die "$name: expected $want runs under $runs, found $n"
    read_time "$dir/time.txt" "$n" || exit 1
  else
    # Run ngspice on the deck
    [ -r "$here/$deck" ] || die "$name: deck $here/$deck is missing"
    cp "$here/$deck" "$dir/" || die "$name: can't copy the deck"
    if [ "$init" != "-" ]; then
      [ -r "$init" ] || die "$name: kit init file $init is missing"
      { cat "$init"; echo; echo "set num_threads=1"; } >"$dir/.spiceinit"
    fi
    # PDK is read only by the SG13G2 .spiceinit.
    ( cd "$dir" && PDK=ihp-sg13g2 /usr/bin/time -v -o time.txt ngspice -b "$deck" >run.log 2>&1 )
    rc=$?
    [ $rc -eq 0 ] || { tail -5 "$dir/run.log" >&2; die "$name: ngspice exited $rc (log: $dir/run.log)"; }
    grep -q '^id_a = [-+0-9.eE]*$' "$dir/run.log" || die "$name: the deck printed no id_a (log: $dir/run.log)"
    read_time "$dir/time.txt" 1 || exit 1
  fi
  rm -rf "$dir"
}

# Pick the mode
case "${1:-}" in
  --stats) shift; stats "$@"; exit $? ;;
  --one) [ $# -eq 2 ] || die "usage: measure.sh --one CASE"; one "$2"; exit $? ;;
  -h|--help) usage; exit 0 ;;
esac

# Run every case and print the table
reps=${1:-5}
[[ $reps =~ ^[1-9][0-9]*$ ]] || die "REPEATS must be a whole number of 1 or more, not '$reps'"
echo "ngspice: $(ngspice -v 2>&1 | sed -n 's/.*\(ngspice-[0-9][^ ]*\).*/\1/p' | head -1); cores on the machine: $(nproc --all); repeats per case: $reps; PDK_ROOT=$PDK_ROOT"
echo
echo "| case | models loaded | repeats | wall per run, median (min..max), s | user CPU per run, median (min..max), s |"
echo "|---|---|---|---|---|"
for c in "${cases[@]}"; do
  IFS='|' read -r name deck init what <<<"$c"
  walls=(); users=()
  for ((i = 0; i < reps; i++)); do
    out=$(one "$name") || exit 1
    walls+=("${out% *}"); users+=("${out#* }")
  done
  ws=$(stats "${walls[@]}") || exit 1
  us=$(stats "${users[@]}") || exit 1
  read -r wm wl wg <<<"$ws"; read -r um ul ug <<<"$us"
  echo "| $name | $what | $reps | $wm ($wl..$wg) | $um ($ul..$ug) |"
done
