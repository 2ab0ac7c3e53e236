VENV ?= .venv
PYTHON ?= python3

# put the venv first, so that the post scripts that signoff starts find its packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test run signoff clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-input -r requirements.txt
	touch $@

# pytest exits 5 when it collects nothing, and make fails on that as on any other error
test:
	$(PYTHON) -m pytest -q tests

run:
	signoff sim signoff/subvolt.toml main_dc --corner tt --at vin_pct=0

signoff:
	signoff run signoff/subvolt.toml

clean:
	rm -rf build
