# ==============================================================================
# Makefile  Simulation, tests and sign-off of pilot_bpf
# ==============================================================================

PYTHON          ?= python3
KLAYOUT         ?= klayout
YOSYS           ?= yosys
OPENVAF         ?= openvaf
export PDK_ROOT ?= /opt/pdk
CONFIG          := signoff/pilot_bpf.toml
LEAVES          := ccta ccta_in bias tune_dac
ASSEMBLIES      := pilot_bpf pilot_bpf_diff
BENCHES         := trim thd tone stab startup model
MODEL           := build/model/ccta.osdi

# ---- tuning register ---------------------------------------------------------
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
LOGIC_NETLIST := build/logic/tune_reg.spice

# ---- records outside CI ------------------------------------------------------
CROSSINGS := benches/crossings.toml
RECORDS   := benches/records.toml
LOCKED    := tt slow fast cold
CORNERS   := ss_cold_bcs ff_hot_low ff_hot_wcs sf_cold sf_hot fs_cold fs_hot tt_wcs tt_bcs
SHORTEST  := trim thd stab startup
SAMPLES   := 30
JOBS      ?= 4

.PHONY: sim test pytest gds png logic flow model signoff $(addprefix signoff-,$(LEAVES) $(ASSEMBLIES)) crossings mismatch qterms model-thd model-crossings model-records codes clean

# ---- whole biquad at typical -------------------------------------------------
sim: gds logic model
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt > build/sim_$$bench.log 2>&1 || exit 1; \
	  grep -E "^$$bench tt:|^row " build/sim_$$bench.log; \
	done

# ---- drawn cells -------------------------------------------------------------
DRAWN := ccta ccta_in bias tune_dac

gds:
	mkdir -p build/gds
	@for cell in $(DRAWN); do $(KLAYOUT) -zz -r layout/$$cell.py || exit 1; done

png: gds
	@for cell in $(DRAWN); do $(KLAYOUT) -zz -rd cell=$$cell -r layout/png.py || exit 1; done

# ---- synthesised tune_reg ----------------------------------------------------
logic: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/tune_reg.sv flow/tune_reg/netlist.tcl flow/tune_reg/spice_netlist.py
	mkdir -p build/logic
	$(YOSYS) -q -l build/logic/yosys.log -c flow/tune_reg/netlist.tcl
	$(PYTHON) flow/tune_reg/spice_netlist.py build/logic/tune_reg.json $(STDCELL_SPICE) $@

# The stock flow outside signoff, into build/flow.
flow:
	$(PYTHON) benches/flow.py

# ---- behavioural model -------------------------------------------------------
model: $(MODEL)

$(MODEL): model/ccta.va
	mkdir -p build/model
	$(OPENVAF) model/ccta.va -o $(MODEL)

# ---- what CI runs ------------------------------------------------------------
test: pytest gds model signoff

pytest: logic
	$(PYTHON) -m pytest tests -q

# The leaf configurations run side by side first. The two biquads then run
# side by side on four cores each, with two ngspice runs to a testbench, so
# that the machine is not oversubscribed and no testbench reaches its
# time-out (doc/notes/ci-seed-store.md).
signoff: gds logic model
	$(MAKE) --no-print-directory -j4 -Otarget $(addprefix signoff-,$(LEAVES))
	PILOT_BPF_WORKERS=2 $(MAKE) --no-print-directory -j2 -Otarget $(addprefix signoff-,$(ASSEMBLIES))
	@echo "---- signoff/pending ----"
	@cat signoff/pending

$(addprefix signoff-,$(LEAVES)): signoff-%:
	signoff run signoff/$*.toml

$(addprefix signoff-,$(ASSEMBLIES)): signoff-%:
	signoff run -j 4 signoff/$*.toml

# ---- corner crossings and mismatch -------------------------------------------
# Each run is kept by benches/record.sh beside its log. A miss or a crashed run
# fails the target once every run has ended. JOBS bounds the mismatch samples
# run side by side, because signoff would otherwise take every core; each
# sample of trim or thd itself runs up to four ngspice runs at once.
RECORD := benches/record.sh

crossings: gds logic model
	@mkdir -p build/crossings
	@failed=0; \
	for bench in $(SHORTEST); do \
	  for corner in $(CORNERS); do \
	    $(RECORD) $(CROSSINGS) $$bench $$corner build/crossings/$${bench}_$$corner || failed=1; \
	  done; \
	done; \
	exit $$failed

mismatch: gds logic model
	@mkdir -p build/mismatch
	@failed=0; \
	for bench in trim thd; do \
	  $(RECORD) $(CONFIG) $$bench tt build/mismatch/$$bench --samples $(SAMPLES) -j $(JOBS) || failed=1; \
	done; \
	exit $$failed

# The terms of Q from one block testbench, 30 samples at tt.
qterms: gds logic model
	@mkdir -p build/records
	@$(RECORD) benches/qterms.toml qterms tt build/records/qterms -j $(JOBS)

# ---- model records -----------------------------------------------------------
# $(call each_corner,CONFIG,BENCH,CORNERS,STEM PREFIX): one recorded run at each
# corner, failing once every run has ended if any failed.
each_corner = failed=0; for corner in $(3); do \
  $(RECORD) $(1) $(2) $$corner $(4)$$corner || failed=1; done; exit $$failed

model-thd: gds model
	@mkdir -p build/records
	@$(call each_corner,$(RECORDS),model_thd,$(LOCKED),build/records/model_thd_)

model-crossings: gds model
	@mkdir -p build/records
	@$(call each_corner,$(CROSSINGS),model,$(CORNERS),build/records/model_)

model-records: model-thd model-crossings

# f0 of every code at the four locked corners, for doc/plots/plots.py.
codes: gds logic model
	@mkdir -p build/records
	@$(call each_corner,$(RECORDS),codes,$(LOCKED),build/records/codes_)

clean:
	rm -rf build
