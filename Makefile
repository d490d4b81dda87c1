SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all rtl unit top comparator check test signoff clean

CORNERS := typ slow_cold slow_hot fast_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: top

# logic for d_cosim
rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/sar_ctrl.vvp rtl/sar_ctrl.sv

# one npn13G2 unit: NFmin and Rs,opt over collector current
unit:
	mkdir -p $(BUILD)/unit
	cp $${PDK_ROOT:?PDK_ROOT must name the folder of the kits}/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/unit/
	cd $(BUILD)/unit && PDK=ihp-sg13g2 ngspice -b ../../benches/unit.sp > unit.log 2>&1
	! grep -Eiq '^(error|fatal)' $(BUILD)/unit/unit.log
	! grep -iq nan $(BUILD)/unit/unit_table.txt
	test $$(wc -l < $(BUILD)/unit/unit_table.txt) -eq 25
	column -t $(BUILD)/unit/unit_table.txt

# whole circuit at typical
top: rtl
	signoff sim signoff/goolna.toml top --corner typ --samples 0

# comparator's logic input against its rail, at every corner
comparator:
	signoff sim signoff/goolna.toml comparator
	$(PYTHON) benches/comparator_check.py $(foreach corner,$(CORNERS),$(BUILD)/signoff/goolna.sim.comparator/spec/comparator/$(corner)/run.log)

test: rtl
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest numpy
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test comparator signoff

clean:
	rm -rf $(BUILD)
