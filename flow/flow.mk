PDK_ROOT ?= /opt/pdk

FLOW_BUILD   := build/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/ihp-sg13g2/haspr_seq/base
FLOW_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: seq-flow seq-final-spice seq-final-check

# PLACE AND ROUTE
$(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final_cells.v &: build/seq/haspr_seq.v flow/seq_flow.sh \
    flow/config.mk flow/haspr_seq.sdc flow/tracks.tcl flow/fastroute.tcl flow/fill.tcl flow/corners.tcl
	mkdir -p $(FLOW_BUILD)
	/usr/bin/time -v -o $(FLOW_BUILD)/time.log flow/seq_flow.sh > $(FLOW_BUILD)/flow.log 2>&1 \
	  || { tail -n 40 $(FLOW_BUILD)/flow.log; exit 1; }
	grep -E 'Elapsed|User time|System time' $(FLOW_BUILD)/time.log

seq-flow: $(FLOW_RESULTS)/6_final.v

# ROUTED NETLIST IN SPICE
# Kit cells are read as blackboxes, fill cells included, so that the writer
# sees every instance and can drop those without devices.
build/seq/haspr_seq_final.json: $(FLOW_RESULTS)/6_final_cells.v
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -l build/seq/final_json.log \
	  -p 'read_liberty -lib $(FLOW_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib' \
	  -p 'read_verilog $<' -p 'hierarchy -check -top haspr_seq' -p 'write_json $@'

build/seq/haspr_seq_final.spice: build/seq/haspr_seq_final.json scripts/seq_final_spice.py scripts/seq_spice.py
	python3 scripts/seq_final_spice.py --library $(FLOW_CELLS)/spice/sg13g2_stdcell.spice $< $@

seq-final-spice: build/seq/haspr_seq_final.spice

# SLEEP CURRENT, ROUTED AGAINST SYNTHESISED
# The transistor check runs once more with the routed netlist in place of the
# Yosys one.
build/seq/seq_final_check.sp: benches/seq_spice_check.sp
	mkdir -p build/seq
	sed 's#\.\./build/seq/haspr_seq\.spice#haspr_seq_final.spice#' $< > $@
	grep -q '^\.include haspr_seq_final\.spice' $@

seq-final-check: seq-spice build/seq/haspr_seq_final.spice build/seq/seq_final_check.sp
	cd build/seq && ngspice -b seq_final_check.sp > seq_final_check.log 2>&1 \
	  || { tail -n 30 seq_final_check.log; exit 1; }
	tr '\r' '\n' < build/seq/seq_final_check.log \
	  | grep -E '^(Transient analysis time|Transient timepoints|i_sleep_na|drift_pct|temp_c|failures) ='
