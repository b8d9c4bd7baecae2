# Row template: kit values read from the kit's LEF and GDS at build time.
PYTHON ?= $(or $(PYTHON_EXE),python3)
MAGIC  := magic -dnull -noconsole -rcfile $(KITDIR)/libs.tech/magic/ihp-sg13g2.magicrc

$(BUILD)/template/kit.tcl: template/kit_values.py | check-kit
	@mkdir -p $(@D)
	$(PYTHON) template/kit_values.py $(KITDIR) $@.tmp
	@mv $@.tmp $@
