#!/bin/sh
# rx_logic through the stock OpenROAD flow
set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"

# Take every core the process may use unless NUM_CORES says otherwise
# nproc reads OMP_NUM_THREADS, which signoff sets to 1 for a bench, so it is asked without it.
cores="${NUM_CORES:-$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Preload jemalloc where the machine has it
# Pin access spends about 40 % of its CPU in glibc's malloc and free (perf, run FL4).
allocator="glibc malloc"
jemalloc=$(PATH="$PATH:/sbin:/usr/sbin" ldconfig -p 2>/dev/null | awk '/libjemalloc\.so\.2 .*x86-64/ {print $NF; exit}')
if [ -n "$jemalloc" ] && [ -r "$jemalloc" ]; then
    export LD_PRELOAD="$jemalloc${LD_PRELOAD:+ $LD_PRELOAD}"
    allocator="jemalloc $jemalloc"
fi

# Run every stage up to the final report
# The flow's lvs target fails as installed, so it is not run.
echo "flow: ORFS $FLOW_HOME, $cores cores, $allocator, log $work/flow.log" >&2
if ! make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done" >&2
