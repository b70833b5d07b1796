#!/bin/sh
# A flow stand-in that fails
exit 3
