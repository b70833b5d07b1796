# rx_logic: lint, synthesis count, LMS equality and the LMS fault
PY ?= python3
ROOT := $(abspath ..)
FAULT_COPY := $(ROOT)/build/logic/fault_copy

.PHONY: all lint equal fault

all: lint equal fault

# Verilator -Wall, Icarus and Yosys read_slang with the cell count
lint:
	$(ROOT)/tests/logic/lint.sh

# rx_lms against model/lms.py on one seeded stream
equal:
	cd $(ROOT) && $(PY) tests/logic/test_lms_equal.py

# The LMS sign fault, planted in a copy, must fail the equality test
fault:
	rm -rf $(FAULT_COPY) && mkdir -p $(FAULT_COPY)
	cd $(ROOT) && cp -r rtl model tests $(FAULT_COPY)/
	cd $(FAULT_COPY) && patch -p1 < tests/faults/logic_lms_sign.patch
	@cd $(FAULT_COPY) && if $(PY) tests/logic/test_lms_equal.py > fault.txt 2>&1; then \
	    echo "fault: the LMS sign fault passed the equality test"; exit 1; \
	elif grep -q "AssertionError: word" fault.txt; then \
	    grep -m1 "AssertionError: word" fault.txt; echo "fault: the LMS sign fault is caught"; \
	else \
	    echo "fault: the equality test did not run, see $(FAULT_COPY)/fault.txt"; exit 1; \
	fi

# Timing estimate: synthesis on sg13g2_stdcell, OpenSTA at slow and fast with a 5 % derate
.PHONY: timing
timing:
	$(ROOT)/rtl/timing.sh
