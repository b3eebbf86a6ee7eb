PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
PYTHON ?= python3

GMID_DIR := build/gmid
GMID_DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
GMID_LENGTHS := 1 2 4 8 10 20
GMID_TABLES := $(foreach d,$(GMID_DEVICES),$(foreach l,$(GMID_LENGTHS),$(GMID_DIR)/$(d)_l$(l).txt))

.PHONY: gmid sizing

gmid: $(GMID_DIR)/.done

# Old tables are removed first, so that a failed sweep cannot leave them in place.
$(GMID_DIR)/.done: benches/gmid_sweep.sp
	rm -f $(GMID_TABLES) $@
	mkdir -p $(GMID_DIR)
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(GMID_DIR)/kit.spice
	$(NGSPICE) -b benches/gmid_sweep.sp > $(GMID_DIR)/sweep.log 2>&1 || { cat $(GMID_DIR)/sweep.log; exit 1; }
	@if grep -qi -e error -e warning $(GMID_DIR)/sweep.log; then \
		grep -i -e error -e warning $(GMID_DIR)/sweep.log; exit 1; fi
	@for table in $(GMID_TABLES); do \
		test -s $$table || { echo "$$table was not written"; exit 1; }; done
	touch $@

sizing: gmid $(VENV)/.installed
	$(PYTHON) -m clavarn.sizing
