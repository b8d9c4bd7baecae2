# Tests (included by the top Makefile).
#   make test        the build stage (make build-all), then every tests/t/*.sh: tests/run.sh
#   make build-all   every area's build target, in this order:
#                      cells-build  every cell: gds lef lvsnet pex, and their sign-off runs
#                      char-build   Liberty and Verilog model (char/char.mk)
#                      block-build  the ORFS block (block/block.mk)
#                      e-build      device counts, extracted-netlist simulation, kit-cell XOR
# A target that no .mk file defines yet is an error here, never a skip: build-all names it
# and fails. A failing target does not stop the others (so that every failure shows), but
# build-all then fails.
BUILD_AREAS := cells-build char-build block-build e-build

.PHONY: test build-all

test:
	@bash tests/run.sh

build-all: check-kit
	@rc=0; \
	for t in $(BUILD_AREAS); do \
	  probe=$$($(MAKE) --no-print-directory -n $$t 2>&1); prc=$$?; \
	  if [ $$prc -ne 0 ] && printf '%s\n' "$$probe" | grep -q "No rule to make target '$$t'\."; then \
	    echo "ERROR: build-all: make target '$$t' is not defined by any .mk file yet" >&2; \
	    rc=1; continue; \
	  fi; \
	  echo "== build-all: make $$t"; \
	  if ! $(MAKE) --no-print-directory $$t; then \
	    echo "ERROR: build-all: make $$t failed" >&2; rc=1; \
	  fi; \
	done; \
	exit $$rc
