# Bench test helpers
: "${PDK_ROOT:=/opt/pdk}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
cases=$PWD/tests/cases/bench
pass=0 failed=0
queue=() reading=0
declare -A run_pid=()

# Count the results
# ok and bad first print the checks still queued, so that every line comes out in script order.
ok()  { read_queue; pass=$((pass+1)); echo "ok   $1"; }
bad() { read_queue; failed=$((failed+1)); echo "FAIL $1"; }
note() { read_queue; echo "$1"; }

# Close the script
# A script in which nothing passed has checked nothing, so it fails as well.
finish() {
    read_queue
    wait
    echo "$pass passed, $failed failed"
    if [ "$pass" -le 0 ]; then
        echo "FAIL no check passed"
        return 1
    fi
    [ "$failed" -eq 0 ]
}

# Stop on a missing input
stop() { bad "$1"; finish; exit 1; }
command -v ngspice > /dev/null || stop "no ngspice"
command -v flock > /dev/null || stop "no flock"
[ -f "$lib" ] || stop "no kit library $lib"

# Make the scratch folder and the job slots
# Runs still going at exit end before their folder goes.
tmp=$(mktemp -d)
trap 'wait; rm -rf "$tmp"' EXIT
. tests/slots.sh
slots_in "$tmp/slots"
echo "set num_threads=1" > "$tmp/.spiceinit"

# Make the root that the benches' $ROOT includes read
# It holds the junction models from benches/ and the tests' own well sizes and ratings.
root=$tmp/root
for f in "$cases/wells.spice" "$cases/out_wells.spice" "$cases/ratings.spice" benches/junctions.spice; do
    [ -f "$f" ] || stop "no $f"
done
mkdir -p "$root/benches" "$root/build/layout" "$root/build/bench"
cp benches/junctions.spice "$root/benches/junctions.spice"
cp "$cases/wells.spice" "$root/build/layout/pump_stage.wells.spice"
cp "$cases/out_wells.spice" "$root/build/layout/pump_out.wells.spice"
cp "$cases/ratings.spice" "$root/build/bench/ratings.spice"

# Take pump_core's wiring from its netlist
# xschem's netlist also holds pump_stage and pump_out, which the stand-ins replace, so use_core
# copies the pump_core subcircuit alone to $core.
use_core() {
    local net=$PWD/build/netlist/pump_core.spice
    [ -s "$net" ] || stop "no $net (make netlists)"
    core=$tmp/pump_core.spice
    awk '/^\.subckt pump_core /, /^\.ends/' "$net" > "$core"
    grep -q '^x6 n5 n6 PHI2 VPP VSS pump_out$' "$core" || stop "no x6 pump_out in pump_core of $net"
    [ "$(grep -c ' pump_stage$' "$core")" -eq 5 ] || stop "pump_core of $net does not hold five pump_stage"
}

# Start a bench at tt behind the given lines
# run_deck NAME BENCH LINE... [-- LINE...] writes a title, the kit at tt and each LINE, then the
# bench without its title line and with a copy of the test root in place of $ROOT, and starts
# ngspice on it in the background. Lines after -- go after the bench's own .control block, so
# that a test can measure what the bench leaves saved. A file named in a LINE must stay as it
# is until the run has been read.
run_deck() {
    local name=$1 bench=$2 line before=() after=() side=before; shift 2
    if [ -e "$tmp/$name.spice" ]; then bad "$name: run started twice"; return 1; fi
    for line in "$@"; do
        if [ "$line" = "--" ]; then side=after
        elif [ "$side" = before ]; then before+=("$line")
        else after+=("$line"); fi
    done
    cp -r "$root" "$tmp/$name.root"
    { echo "$(basename "$bench" .spice) bench test $name"
      echo ".lib $lib tt"
      printf '%s\n' "${before[@]}"
      tail -n +2 "$bench" | sed "s|\\\$ROOT|$tmp/$name.root|g" | sed '$ { /^\.end\s*$/d }'
      printf '%s\n' "${after[@]}"
      echo ".end"; } > "$tmp/$name.spice"
    (cd "$tmp" && slot ngspice -b "$name.spice" > "$name.out" 2>&1; echo $? > "$name.status") &
    run_pid[$name]=$!
    later announce "$name"
}

# Wait for a run to end
# In a command substitution the run is no child of the shell, so its status file is polled.
await() {
    local name=$1
    [ -e "$tmp/$name.spice" ] || return 0
    if [ "$BASHPID" = "$$" ]; then
        wait "${run_pid[$name]}" 2> /dev/null
        return 0
    fi
    while [ ! -e "$tmp/$name.status" ]; do
        kill -0 "${run_pid[$name]}" 2> /dev/null || break
        sleep 0.1
    done
}
announce() { await "$1"; echo "run $1"; }

# Queue a check behind the runs
# The checks below (near, none, says, says_not) and later CMD... wait in a queue, which is read in
# order when a result is needed at once (ok, bad, note) or at finish. queued returns 0 when it
# queued the call.
queued() {
    [ "$reading" -eq 0 ] || return 1
    queue+=("$(printf '%q ' "$@")")
}
later() { queued "$@" || "$@"; }
read_queue() {
    [ "$reading" -eq 0 ] || return 0
    reading=1
    local i
    for ((i = 0; i < ${#queue[@]}; i++)); do eval "${queue[$i]}"; done
    queue=() reading=0
}

# Read one printed figure
figure() { await "$1"; awk -v f="$2" '$1 == f && $2 == "=" { print $3; exit }' "$tmp/$1.out" 2> /dev/null; }
is_number() { [[ "$1" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; }

# Check that each figure is a number
need() {
    local name=$1; shift
    for f in "$@"; do is_number "$(figure "$name" "$f")" || return 1; done
}

# Compare one figure with its hand value
near() {
    queued near "$@" && return
    local name=$1 fig=$2 want=$3 tol=$4 v; v=$(figure "$name" "$fig")
    if ! is_number "$v"; then bad "$name: $fig = '$v', not a number"
    elif awk -v v="$v" -v w="$want" -v t="$tol" 'BEGIN { d = v - w; exit !(d <= t && d >= -t) }'; then
        ok "$name: $fig = $v, hand value $want within $tol"
    else bad "$name: $fig = $v, hand value $want within $tol"; fi
}

# Check that a run prints no figure
# WHY names the fault, by default a bench without its cells.
none() {
    queued none "$@" && return
    local name=$1 fig=$2 why=${3:-"bench without its cells"} v; v=$(figure "$name" "$fig")
    [ -z "$v" ] && ok "$name: $why prints no $fig" || bad "$name: $why printed $fig = $v"
}

# Check that a run printed a line, or none, holding TEXT
says() {
    queued says "$@" && return
    await "$1"
    grep -qF -- "$2" "$tmp/$1.out" && ok "$1: printed '$2'" || bad "$1: did not print '$2'"
}
says_not() {
    queued says_not "$@" && return
    await "$1"
    grep -qF -- "$2" "$tmp/$1.out" && bad "$1: printed '$2'" || ok "$1: did not print '$2'"
}
