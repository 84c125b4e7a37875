# ==============================================================================
# Makefile  Simulation, tests and sign-off of pilot_bpf
# ==============================================================================

PYTHON  ?= python3
KLAYOUT ?= klayout
CONFIG  := signoff/pilot_bpf.toml
BENCHES := trim thd tone stab startup

.PHONY: sim test pytest gds png signoff clean

# ---- whole biquad at typical -------------------------------------------------
sim: build
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/sim_$$bench.log 2>&1 || exit 1; \
	  grep -E "^$$bench tt:|^row " build/sim_$$bench.log; \
	done

# ---- drawn ccta --------------------------------------------------------------
gds:
	mkdir -p build/gds
	$(KLAYOUT) -zz -r layout/ccta.py

png: gds
	$(KLAYOUT) -zz -r layout/png.py

# ---- what CI runs ------------------------------------------------------------
test: pytest gds signoff

pytest:
	$(PYTHON) -m pytest tests -q

signoff: gds
	signoff run signoff/ccta.toml
	signoff run $(CONFIG)
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build

build:
	mkdir -p build
