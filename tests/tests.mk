# Tests (included by the top Makefile).
#   make test        the build stage (make build-all), then every tests/t/*.sh: tests/run.sh
#   make build-all   every area's build target, in this order:
#                      cells-build  every cell: gds lef lvsnet pex, and their sign-off runs
#                      char-build   Liberty and Verilog model (char/char.mk)
#                      sheet-build  the datasheet runs and pages (char/sheet/sheet.mk)
#                      block-build  the ORFS block (block/block.mk)
#                      e-build      device counts, extracted-netlist simulation, kit-cell XOR
# build-all stops at the first area that fails, or that no .mk file defines yet (an error
# here, never a skip): each later area reads the outputs of the ones before it, so it is not
# run on what an earlier failure left behind. It names the failed area and the areas not
# run, and fails (tests/run.sh then fails the run; a test that reads an output that is not up
# to date fails too).
BUILD_AREAS := cells-build char-build sheet-build block-build e-build

.PHONY: test build-all

test:
	@bash tests/run.sh

build-all: check-kit
	@set -- $(BUILD_AREAS); \
	while [ $$# -gt 0 ]; do \
	  t=$$1; shift; \
	  probe=$$($(MAKE) --no-print-directory -n $$t 2>&1); prc=$$?; \
	  if [ $$prc -ne 0 ] && printf '%s\n' "$$probe" | grep -q "No rule to make target '$$t'\."; then \
	    echo "ERROR: build-all: make target '$$t' is not defined by any .mk file yet; build-all stops; not run: $${*:-(none)}" >&2; \
	    exit 1; \
	  fi; \
	  echo "== build-all: make $$t"; \
	  if ! $(MAKE) --no-print-directory $$t; then \
	    echo "ERROR: build-all: make $$t failed; build-all stops; not run: $${*:-(none)}" >&2; \
	    exit 1; \
	  fi; \
	done; \
	echo "== build-all: every area built: $(BUILD_AREAS)"
