#!/bin/sh
# Logic lint check
cd "$(dirname "$0")/../.."
if sh tests/logic/lint.sh; then
    echo "result: pass"
else
    echo "result: fail lint or synthesis reported a problem"
    exit 1
fi
