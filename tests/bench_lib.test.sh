#!/usr/bin/env bash
# Bench helper and job slot tests
set -u
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"
pass=0 failed=0

# Run one snippet on the helpers
# helper NAME EXIT TEXT SNIPPET runs SNIPPET in a new bash after tests/bench_lib.sh and wants its
# exit status (0 or 1) and TEXT, which may span lines, in its output. The helpers count for
# themselves, so this script keeps its own count.
helper() {
    local name=$1 want=$2 text=$3 snippet=$4 out got
    out=$(bash -c ". tests/bench_lib.sh; $snippet" 2>&1 < /dev/null); got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" -ne "$want" ]; then
        failed=$((failed+1)); echo "FAIL $name (exit $got, wanted $want)"
        sed 's/^/     /' <<<"$out"
    elif [[ "$out" != *"$text"* ]]; then
        failed=$((failed+1)); echo "FAIL $name (exit $got as wanted, but no '$text')"
        sed 's/^/     /' <<<"$out"
    else pass=$((pass+1)); echo "ok   $name"; fi
}

# Count passes and failures
helper "two passes count two" 0 "2 passed, 0 failed" 'ok one; ok two; finish'
helper "a failure fails the suite" 1 "1 passed, 1 failed" 'ok one; bad two; finish'
helper "a suite in which nothing passed fails" 1 "0 passed, 0 failed
FAIL no check passed" 'finish'
helper "stop fails at once" 1 "FAIL no input" 'stop "no input"; ok after'

# Check need on a printed figure list
# The figures sit in a run's output file, and a name without a run waits for none.
helper "need finds every figure" 0 "ok   found" \
    'printf "a = 1\nb = 2.5e-3\n" > "$tmp/run.out"; need run a b && ok found; finish'
helper "need fails on a missing first name" 0 "ok   missed" \
    'printf "b = 2\n" > "$tmp/run.out"; need run a b && bad found || ok missed; finish'
helper "need fails on a missing last name" 0 "ok   missed" \
    'printf "a = 1\n" > "$tmp/run.out"; need run a b && bad found || ok missed; finish'
helper "need fails on a garbled figure" 0 "ok   missed" \
    'printf "a = 1\nb = 2x\n" > "$tmp/run.out"; need run a b && bad found || ok missed; finish'

# Keep queued checks in script order
helper "queued checks print in script order" 0 "ok   run: a = 1, hand value 1 within 0.1
ok   then
ok   run: b prints no c" \
    'printf "a = 1\n" > "$tmp/run.out"; near run a 1 0.1; ok then; none run c "b"; finish'
helper "a queued check fails the suite" 1 "FAIL run: a = 2, hand value 1 within 0.1" \
    'printf "a = 2\n" > "$tmp/run.out"; near run a 1 0.1; ok then; finish'

# Share the job slots
# Each command prints a start and an end 0.5 s apart. One slot runs them one after the other,
# and two slots let both start first.
slots_case() {
    local name=$1 jobs=$2 pattern=$3 out
    out=$(JOBS=$jobs TEST_SLOTS= bash -c '
        tmp=$(mktemp -d); trap "rm -rf $tmp" EXIT
        . tests/slots.sh; slots_in "$tmp/slots"
        slot sh -c "echo start; sleep 0.5; echo end" &
        slot sh -c "echo start; sleep 0.5; echo end" &
        wait' 2>&1 | tr '\n' ' ')
    if [[ "$out" =~ $pattern ]]; then pass=$((pass+1)); echo "ok   $name: $out"
    else failed=$((failed+1)); echo "FAIL $name: $out"; fi
}
slots_case "one slot runs one at a time" 1 '^start end start end $'
slots_case "two slots run side by side" 2 '^start start end end $'

# Free the slot of a run that is killed
# The holder's shell and its sleep of 5 s are killed after 0.3 s, and the next command must get
# the one slot well before the sleep would have ended. The shell's note of the kill is dropped.
out=$(JOBS=1 TEST_SLOTS= timeout 10 bash -c '
    tmp=$(mktemp -d); trap "rm -rf $tmp" EXIT
    . tests/slots.sh; slots_in "$tmp/slots"
    slot sh -c "echo \$\$ > $tmp/pid; exec sleep 5" > /dev/null 2>&1 & holder=$!
    sleep 0.3; kill -9 $holder $(cat $tmp/pid)
    start=$(date +%s%N); slot true; echo $(( ($(date +%s%N) - start) / 1000000 ))' 2> /dev/null)
if [[ "$out" =~ ^[0-9]+$ ]] && [ "$out" -lt 1000 ]; then
    pass=$((pass+1)); echo "ok   a killed run frees its slot ($out ms)"
else failed=$((failed+1)); echo "FAIL a killed run frees its slot: '$out'"; fi

# Hold a slot until the command's own children end
# The command starts a sleep of 1 s in the background and returns at once. The next command waits
# for the sleep.
out=$(JOBS=1 TEST_SLOTS= timeout 10 bash -c '
    tmp=$(mktemp -d); trap "rm -rf $tmp" EXIT
    . tests/slots.sh; slots_in "$tmp/slots"
    slot sh -c "sleep 1 > /dev/null 2>&1 &"
    start=$(date +%s%N); slot true; echo $(( ($(date +%s%N) - start) / 1000000 ))' 2>&1)
if [[ "$out" =~ ^[0-9]+$ ]] && [ "$out" -ge 700 ]; then
    pass=$((pass+1)); echo "ok   a slot waits for the command's children ($out ms)"
else failed=$((failed+1)); echo "FAIL a slot waits for the command's children: '$out'"; fi

# Hold several slots at once
# One command holds both of two slots, so the other starts after it ends.
slots_pair() {
    JOBS=2 TEST_SLOTS= bash -c '
        tmp=$(mktemp -d); trap "rm -rf $tmp" EXIT
        . tests/slots.sh; slots_in "$tmp/slots"
        slots 2 sh -c "echo start; sleep 0.5; echo end" &
        sleep 0.1
        slot sh -c "echo start; sleep 0.5; echo end" &
        wait' 2>&1 | tr '\n' ' '
}
out=$(slots_pair)
if [ "$out" = "start end start end " ]; then pass=$((pass+1)); echo "ok   two slots held by one command: $out"
else failed=$((failed+1)); echo "FAIL two slots held by one command: $out"; fi

# Run scripts side by side
# Each run must exit as its scripts do and print every script's output whole under its name.
scripts=$(mktemp -d); trap 'rm -rf "$scripts"' EXIT
printf '#!/usr/bin/env bash\necho one; sleep 0.3; echo two\n' > "$scripts/good.sh"
printf '#!/usr/bin/env bash\necho broken; exit 3\n' > "$scripts/bad.sh"
chmod +x "$scripts/good.sh" "$scripts/bad.sh"
runner() {
    local name=$1 want=$2 head=$3 body=$4 out got; shift 4
    out=$(JOBS=2 TEST_SLOTS= tests/run_scripts.sh "$@" 2>&1); got=$?
    [ "$got" -ne 0 ] && got=1
    if [ "$got" -eq "$want" ] && [[ "$out" == *"$head"*" s)
$body"* ]]; then pass=$((pass+1)); echo "ok   $name"
    else
        failed=$((failed+1)); echo "FAIL $name (exit $got, wanted $want, '$head' and '$body')"
        sed 's/^/     /' <<<"$out"
    fi
}
runner "passing scripts pass" 0 "==== $scripts/good.sh passed (exit 0, " "one
two" "$scripts/good.sh" "$scripts/good.sh"
runner "a failing script fails the run" 1 "==== $scripts/bad.sh FAILED (exit 3, " "broken" \
    "$scripts/good.sh" "$scripts/bad.sh"
runner "a missing script fails the run" 1 "==== $scripts/absent.sh FAILED (exit 127, " \
    "no such script: $scripts/absent.sh" "$scripts/good.sh" "$scripts/absent.sh"
if out=$(tests/run_scripts.sh 2>&1); then failed=$((failed+1)); echo "FAIL no script given passes"
elif [[ "$out" == *"no script given"* ]]; then pass=$((pass+1)); echo "ok   no script given fails"
else failed=$((failed+1)); echo "FAIL no script given: '$out'"; fi

# Refuse a job count that is not a positive whole number
for jobs in 0 x -2; do
    out=$(JOBS=$jobs bash -c '. tests/slots.sh; echo loaded' 2>&1)
    if [[ "$out" == *"not a positive whole number"* && "$out" != *loaded* ]]; then
        pass=$((pass+1)); echo "ok   JOBS=$jobs is refused"
    else failed=$((failed+1)); echo "FAIL JOBS=$jobs: '$out'"; fi
done

# Fail a run in which nothing passed
echo "$pass passed, $failed failed"
[ "$pass" -gt 0 ] || echo "FAIL no check passed"
[ "$failed" -eq 0 ] && [ "$pass" -gt 0 ]
