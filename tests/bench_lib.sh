# Bench test helpers
: "${PDK_ROOT:=/opt/pdk}"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
cases=$PWD/tests/cases/bench
pass=0 failed=0
ok()  { pass=$((pass+1)); echo "ok   $1"; }
bad() { failed=$((failed+1)); echo "FAIL $1"; }
finish() { echo "$pass passed, $failed failed"; [ "$failed" -eq 0 ]; }

# Stop on a missing input
stop() { bad "$1"; finish; exit 1; }
command -v ngspice > /dev/null || stop "no ngspice"
[ -f "$lib" ] || stop "no kit library $lib"

tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# Make the root that the benches' $ROOT includes read
# It holds the junction models from benches/ and the tests' own well sizes, ratings and output
# capacitor.
root=$tmp/root
for f in "$cases/wells.spice" "$cases/ratings.spice" "$cases/core.spice" benches/junctions.spice; do
    [ -f "$f" ] || stop "no $f"
done
mkdir -p "$root/benches" "$root/build/layout" "$root/build/bench" "$root/build/netlist"
cp benches/junctions.spice "$root/benches/junctions.spice"
cp "$cases/wells.spice" "$root/build/layout/pump_stage.wells.spice"
cp "$cases/ratings.spice" "$root/build/bench/ratings.spice"
cp "$cases/core.spice" "$root/build/bench/core.spice"

# Set the output stage that the chain bench includes
# use_output FILE copies FILE in as pump_out's netlist, and no FILE leaves none.
use_output() {
    rm -f "$root/build/netlist/pump_out.spice"
    [ -z "${1:-}" ] || cp "$1" "$root/build/netlist/pump_out.spice"
}

# Run a bench at tt behind the given lines
# run_deck NAME BENCH LINE... writes a title, the kit at tt and each LINE, then the bench without
# its title line and with the test root in place of $ROOT.
run_deck() {
    local name=$1 bench=$2; shift 2
    { echo "$(basename "$bench" .spice) bench test $name"
      echo ".lib $lib tt"
      printf '%s\n' "$@"
      tail -n +2 "$bench" | sed "s|\\\$ROOT|$root|g"; } > "$tmp/$name.spice"
    (cd "$tmp" && ngspice -b "$name.spice" > "$name.out" 2>&1)
}

# Read one printed figure
figure() { awk -v f="$2" '$1 == f && $2 == "=" { print $3; exit }' "$tmp/$1.out"; }
is_number() { [[ "$1" =~ ^-?[0-9.]+(e[-+]?[0-9]+)?$ ]]; }

# Check that each figure is a number
need() {
    local name=$1; shift
    for f in "$@"; do is_number "$(figure "$name" "$f")" || return 1; done
}

# Compare one figure with its hand value
near() {
    local name=$1 fig=$2 want=$3 tol=$4 v; v=$(figure "$name" "$fig")
    if ! is_number "$v"; then bad "$name: $fig = '$v', not a number"
    elif awk -v v="$v" -v w="$want" -v t="$tol" 'BEGIN { d = v - w; exit !(d <= t && d >= -t) }'; then
        ok "$name: $fig = $v, hand value $want within $tol"
    else bad "$name: $fig = $v, hand value $want within $tol"; fi
}

# Check that a run prints no figure
# WHY names the fault, by default a bench without its cells.
none() {
    local name=$1 fig=$2 why=${3:-"bench without its cells"} v; v=$(figure "$name" "$fig")
    [ -z "$v" ] && ok "$name: $why prints no $fig" || bad "$name: $why printed $fig = $v"
}

# Check that a run printed a line, or none, holding TEXT
says() {
    grep -qF -- "$2" "$tmp/$1.out" && ok "$1: printed '$2'" || bad "$1: did not print '$2'"
}
says_not() {
    grep -qF -- "$2" "$tmp/$1.out" && bad "$1: printed '$2'" || ok "$1: did not print '$2'"
}
