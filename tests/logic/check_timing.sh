#!/bin/sh
# Logic timing check
cd "$(dirname "$0")/../.."
log=build/logic/timing/summary.txt
mkdir -p build/logic/timing
if ! sh rtl/timing.sh > "$log" 2>&1; then
    cat "$log"
    echo "result: fail the timing estimate did not run"
    exit 1
fi

# Print the figures, then hold each slack at zero or more
grep " = " "$log"
negative=$(awk '/^(setup|hold)_slack_(slow|fast)_ns = / {if ($3 < 0) print $1}' "$log")
count=$(grep -Ec "^(setup|hold)_slack_(slow|fast)_ns = " "$log")
if [ "$count" -ne 4 ]; then
    echo "result: fail $count of the 4 slack figures in $log"
    exit 1
fi
if [ -n "$negative" ]; then
    echo "result: fail negative slack:" $negative
    exit 1
fi
echo "result: pass"
