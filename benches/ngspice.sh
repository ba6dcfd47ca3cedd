# ngspice helpers of the command benches
#
# The sourcing script sets bench (its name in messages), title (the decks' title), header, netlist,
# corner and work, and runs from work.

fail() {
    echo "$bench: $*" >&2
    exit 1
}

log() {
    echo "$bench: $*" >&2
}

# Run one deck, insist that it finished, and keep its CPU time
run_deck() {
    local name=$1
    log "ngspice $name"
    /usr/bin/time -a -o deck_times.txt -f "$name %U %S" ngspice -b "$name.sp" > "$name.log" 2>&1 \
        || fail "ngspice $name exited non-zero, see $work/$name.log"
    grep -q "^run_finished" "$name.log" || fail "ngspice $name did not finish, see $work/$name.log"
    if grep -qiE "^error|simulation interrupted|timestep too small" "$name.log"; then
        fail "ngspice $name reported an error, see $work/$name.log"
    fi
}

# Run a deck, and once more with another tran line if ASAP7 stops it on a too-small step at a clock edge
run_deck_finer() {
    local name=$1 tran=$2
    if ! ( run_deck "$name" ); then
        log "rerunning $name with '$tran'"
        sed -i "s/^tran .*/$tran/" "$name.sp"
        run_deck "$name"
    fi
}

# Write a deck from the corner's header, the cells, extra lines, bench files and a control block
write_deck() {
    local name=$1 extra=$2 control=$3 part
    shift 3
    {
        echo "* $title, $name, corner $corner"
        echo ".include $header"
        echo ".include $netlist"
        echo "$extra"
        for part in "$@"; do
            echo ".include $part"
        done
        echo ".control"
        echo "$control"
        echo "echo run_finished"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}
