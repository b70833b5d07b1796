#!/bin/sh
# PRBS checker count check
cd "$(dirname "$0")/../.."
if python3 tests/logic/test_prbs_count.py; then
    echo "result: pass"
else
    echo "result: fail the PRBS checker miscounted, or the test did not run"
    exit 1
fi
