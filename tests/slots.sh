# Job slots for the test scripts
# Every simulator or tool run of the test scripts holds one of JOBS slots (the core count by
# default). A slot is a lock file in the folder TEST_SLOTS, which tests/run_scripts.sh makes for
# all the scripts it runs; a script run alone makes its own with slots_in.
: "${JOBS:=$(nproc)}"
if ! [[ "$JOBS" =~ ^[1-9][0-9]*$ ]]; then
    echo "slots: JOBS = '$JOBS', not a positive whole number" >&2
    exit 1
fi
export JOBS

# Use DIR for the slots unless a runner has set them up
slots_in() {
    if [ -z "${TEST_SLOTS:-}" ]; then
        TEST_SLOTS=$1
        export TEST_SLOTS
    fi
    mkdir -p "$TEST_SLOTS"
    [ -p "$TEST_SLOTS/wake" ] || mkfifo "$TEST_SLOTS/wake" 2> /dev/null || [ -p "$TEST_SLOTS/wake" ]
}

# Run a command while holding N slots (at most JOBS)
# Waiting commands take turns on the queue lock, so that only one of them looks at the slots and
# none holds part of its slots while another waits. It looks again when a command ends and
# writes to the wake pipe, or after 1 s, which catches a holder that was killed. The command
# inherits the locks, so a slot stays taken until the command and all it started have ended,
# and is freed however they end.
slots() {
    local want=$1 i fd queue wake rc held=(); shift
    [ "$want" -le "$JOBS" ] || want=$JOBS
    exec {queue}> "$TEST_SLOTS/queue" {wake}<> "$TEST_SLOTS/wake"
    flock "$queue"
    while :; do
        for ((i = 0; i < JOBS && ${#held[@]} < want; i++)); do
            exec {fd}> "$TEST_SLOTS/slot$i"
            if flock -n "$fd"; then held+=("$fd"); else exec {fd}>&-; fi
        done
        [ "${#held[@]}" -lt "$want" ] || break
        read -r -t 1 -N 1 -u "$wake" _
    done
    exec {queue}>&-
    "$@" {wake}>&-
    rc=$?

    # Free the slots and wake the next command
    for fd in "${held[@]}"; do exec {fd}>&-; done
    printf . >&"$wake"
    exec {wake}>&-
    return "$rc"
}
slot() { slots 1 "$@"; }
