#!/bin/sh
# LMS equality check
cd "$(dirname "$0")/../.."
if python3 tests/logic/test_lms_equal.py; then
    echo "result: pass"
else
    echo "result: fail rx_lms and model/lms.py differ, or the test did not run"
    exit 1
fi
