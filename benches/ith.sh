#!/bin/sh
# Runs a channel deck with the ITH calibrated for its process corner in channel/ith.txt.
set -eu

deck=$1
table=channel/ith.txt

# CALIBRATED ITH
# One row for the process, and a plain positive number in nA, because ngspice would read
# a unit letter or a sign as part of the value.
ith=$(awk -v process="$SIGNOFF_PROCESS" '$1 == process { print $2 }' "$table")
case $ith in
    "" | *[!0-9.]* | *.*.* | .*)
        echo "$table: no single ITH in nA for process $SIGNOFF_PROCESS (found '$ith')" >&2
        exit 1
        ;;
esac

# DECK
# The title line stays first, then the corner's models, the cells and the threshold current.
run=$SIGNOFF_DIR/run.sp
{
    sed -n 1p "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param ith=${ith}n"
    sed 1d "$deck"
} > "$run"

# SIMULATION
# ngspice exits 0 after a failed measure or analysis, so its log is searched for errors.
cd "$SIGNOFF_DIR"
if ! ngspice -b run.sp > run.log 2>&1; then
    cat run.log
    echo "ngspice failed on $deck" >&2
    exit 1
fi
if grep -E -i -q '^error|error:|timestep too small|singular matrix' run.log; then
    grep -E -i '^error|error:|timestep too small|singular matrix' run.log >&2
    echo "ngspice reported an error on $deck" >&2
    exit 1
fi
cat run.log
