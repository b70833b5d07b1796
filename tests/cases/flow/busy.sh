#!/bin/sh
# A flow stand-in with a known load: 0.6 s of CPU in a child, then 0.6 s asleep
set -eu
python3 -c '
import time
start = time.process_time()
while time.process_time() - start < 0.6:
    pass
'
sleep 0.6
