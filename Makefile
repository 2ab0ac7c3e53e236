VENV ?= .venv
PYTHON ?= python3

# put the venv first, so that the post scripts that signoff starts find its packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup test run signoff crossings mismatch clean

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(VENV)/bin/python3 || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-input -r requirements.txt
	touch $@

# pytest exits 5 when it collects nothing, and make fails on that as on any other error
test:
	$(PYTHON) -m pytest -q tests

run:
	@start=$$(date +%s); signoff sim signoff/subvolt.toml main_dc --corner tt --at vin_pct=0; status=$$?; \
	echo "run: $$(( $$(date +%s) - start )) s"; exit $$status

signoff:
	signoff run signoff/subvolt.toml

# each block's shortest bench once at every crossing, mismatch left to the mismatch target;
# results go to build/crossings/CORNER
CROSSINGS = ss_hiv_cold ff_lowv_hot tt_lowv_hot tt_hiv_cold ss_bcs ff_wcs
CROSSING_BENCHES = fdamp clocks header latch int1_offset int1_hold stability mod_startup

# a missed row or a failed run at one corner does not stop the others; make fails at the end
crossings:
	status=0; for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 --out build/crossings/$$corner || status=1; \
	done; exit $$status

# int1_offset over 60 fixed-seed mismatch samples at the supply ends and 0.4 V, at typical, three times
# the 20 that ci runs at each corner
mismatch:
	status=0; for corner in tt_lowv tt tt_hiv; do \
	  signoff sim sweeps/crossings.toml int1_offset --corner $$corner --samples 60 --seed 1 --out build/mismatch/$$corner || status=1; \
	done; exit $$status

clean:
	rm -rf build
