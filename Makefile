# ILCM build and tests

IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

RTL := rtl/ilcm_ctrl.sv
BUILD := build/rtl

# Ten workers on eight cores, so the chain, the longest point, starts with the first lock points
JOBS ?= 10

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: rtl layout layout-plot test reset-bench check crossings clean

# d_cosim image for Icarus
rtl: $(BUILD)/ilcm_ctrl_cosim.vvp

$(BUILD)/ilcm_ctrl_cosim.vvp: rtl/ilcm_ctrl_cosim.sv $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ rtl/ilcm_ctrl_cosim.sv $(RTL)

# drawn DCO core and the schematic that LVS compares it with
layout: build/gds/dco_core.gds build/lvs/dco_core.spice build/extracted/dco_core_merged.spice

build/gds/dco_core.gds: layout/dco_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/dco_core.py $@

# picture of the drawn core for the datasheet
layout-plot:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/dco_core.py build/gds/dco_core.gds --png doc/plots/dco_core_layout.png

# LVS compares the drawn core with its cells taken together
build/lvs/dco_core.spice: cells/dco_core.spice cells/dco_dac.spice cells/dco_ring.spice cells/dco_replica.spice
	mkdir -p build/lvs
	cat $^ > $@

# Magic's netlist has a device for every finger, and the benches simulate this copy with the fingers merged.
build/extracted/dco_core_merged.spice: build/gds/dco_core.gds build/lvs/dco_core.spice layout/merge_parallel.py
	signoff extract -D merged= --out build/signoff/dco_core_magic --to build/magic signoff/dco_core.toml dco_core
	mkdir -p build/extracted
	$(PYTHON) layout/merge_parallel.py build/magic/dco_core.spice $@

# reset bench
$(BUILD)/reset_tb.vvp: tests/ilcm_ctrl_reset_tb.sv $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -o $@ tests/ilcm_ctrl_reset_tb.sv $(RTL)

reset-bench: $(BUILD)/reset_tb.vvp
	$(VVP) -n $(BUILD)/reset_tb.vvp | tee $(BUILD)/reset_tb.log
	grep -qx 'reset_unknowns 0' $(BUILD)/reset_tb.log
	grep -qx 'failures 0' $(BUILD)/reset_tb.log

test: rtl reset-bench
	$(PYTHON) -m pytest -q tests

# sign-off, tests and the open items, as CI runs them
check: rtl layout
	status=0; \
	for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	$(MAKE) --no-print-directory test || status=1; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Crossings of process, supply, temperature and passives, outside CI
CROSSINGS := signoff/crossings/ilcm_crossings.toml
CROSSING_JOBS ?= 4
CROSSING_CORNERS := ss_cold_rc_typ ff_hot_low ss_hot_rc_bcs ss_cold_rc_bcs ff_cold_rc_wcs
BLOCK_BENCHES := dac bias clock pulse startup
PHASES := 0 0.25 0.5 0.75
LOCK_CASES := $(foreach bench,lock_phase lock_small,$(foreach corner,tt ss_cold,$(foreach mult,8 16,\
  $(foreach phase,$(PHASES),$(bench)@$(corner)@$(mult)@$(phase)))))
BLOCK_CASES := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(BLOCK_BENCHES),$(bench)@$(corner)))
PRELAYOUT_CASES := $(foreach corner,tt ss_cold,trim@$(corner) $(foreach mult,8 16,lock@$(corner)@$(mult)))

# Start the lock cases first, since each takes 15 to 20 minutes
crossings: rtl layout build/extracted/dco_core_prelayout.spice
	status=0; $(MAKE) --no-print-directory -k -j $(CROSSING_JOBS) $(addprefix crossing/,$(LOCK_CASES) $(BLOCK_CASES)) \
	  $(addprefix prelayout/,$(PRELAYOUT_CASES)) || status=1; \
	for case in $(LOCK_CASES) $(BLOCK_CASES); do \
	  echo "== $$case"; grep -v '^Not a sign-off' build/crossings/$$case.log || echo "no figures"; \
	done; \
	for case in $(PRELAYOUT_CASES); do \
	  echo "== pre_layout=1 $$case"; grep -v '^Not a sign-off' build/crossings/prelayout_$$case.log || echo "no figures"; \
	done; \
	exit $$status

crossing/%:
	@mkdir -p build/crossings
	@set -- $(subst @, ,$*); \
	at=$${3:+--at mult=$$3}; at="$$at$${4:+ --at phase=$$4}"; \
	echo "crossing $$1 at $$2 $$at"; \
	signoff sim $(CROSSINGS) $$1 --corner $$2 $$at --samples 0 -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1 \
	  || { echo "crossing $* failed, see build/crossings/$*.log"; exit 1; }

# The extracted core with the model's own overlap and contact capacitance put back, which Magic's setup leaves out
build/extracted/dco_core_prelayout.spice: build/extracted/dco_core_merged.spice
	sed 's/pre_layout=0/pre_layout=1/g' $< > $@

prelayout/%:
	@mkdir -p build/crossings
	@set -- $(subst @, ,$*); \
	at=$${3:+--at mult=$$3}; \
	echo "pre_layout=1 $$1 at $$2 $$at"; \
	signoff sim signoff/ilcm.toml $$1 -D merged=build/extracted/dco_core_prelayout.spice --corner $$2 $$at --samples 0 \
	  -j 1 --out build/crossings/prelayout_$* > build/crossings/prelayout_$*.log 2>&1 \
	  || { echo "pre_layout=1 crossing $* failed, see build/crossings/prelayout_$*.log"; exit 1; }

clean:
	rm -rf build
