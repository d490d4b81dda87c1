SHELL := /bin/bash
PYTHON ?= python3
BUILD := build

.PHONY: all rtl unit top check test signoff clean

all: top

# logic for d_cosim
rtl:

# one npn13G2 unit: NFmin and Rs,opt over collector current
unit:

# whole circuit at typical
top: rtl
	signoff sim signoff/goolna.toml top --corner typ

test:
	$(PYTHON) -m pytest -q tests

check: rtl test
	signoff run signoff/goolna.toml

clean:
	rm -rf $(BUILD)
