SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all rtl unit top check test signoff clean

all: top

# logic for d_cosim
rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $(BUILD)/rtl/sar_ctrl.vvp rtl/sar_ctrl.sv

# one npn13G2 unit: NFmin and Rs,opt over collector current
unit:
	mkdir -p $(BUILD)/unit
	cp $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/unit/
	cd $(BUILD)/unit && PDK_ROOT=$${PDK_ROOT:-/opt/pdk} PDK=ihp-sg13g2 ngspice -b ../../benches/unit.sp > unit.log 2>&1
	! grep -Eiq '^(error|fatal)' $(BUILD)/unit/unit.log
	! grep -iq nan $(BUILD)/unit/unit_table.txt
	test $$(wc -l < $(BUILD)/unit/unit_table.txt) -eq 25
	column -t $(BUILD)/unit/unit_table.txt

# whole circuit at typical
top: rtl
	signoff sim signoff/goolna.toml top --corner typ

test:
	$(PYTHON) -m pytest -q tests

check: rtl test
	signoff run signoff/goolna.toml

clean:
	rm -rf $(BUILD)
