PDK_ROOT ?= /opt/pdk

SEQ_BUILD := build/seq
SEQ_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_OSDI  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

.PHONY: seq seq-sim seq-spice seq-bench seq-reset

seq: $(SEQ_BUILD)/haspr_seq.v $(SEQ_BUILD)/haspr_seq.spice \
     $(SEQ_BUILD)/seq_rtl.vvp $(SEQ_BUILD)/seq_gate.vvp $(SEQ_BUILD)/.spiceinit

# SYNTHESIS
# abc hangs under a long TMPDIR, so Yosys gets /tmp.
$(SEQ_BUILD)/haspr_seq.v $(SEQ_BUILD)/haspr_seq.json &: rtl/haspr_seq.sv scripts/synth_seq.tcl
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp SEQ_BUILD=$(abspath $(SEQ_BUILD)) yosys -q -l $(SEQ_BUILD)/synth.log -c scripts/synth_seq.tcl

$(SEQ_BUILD)/haspr_seq.spice: $(SEQ_BUILD)/haspr_seq.json scripts/seq_spice.py
	python3 scripts/seq_spice.py --library $(SEQ_CELLS)/spice/sg13g2_stdcell.spice $< $@

# ICARUS
# Icarus 13 rejects the ifnone edge paths in the kit models. Every kit path
# delay is zero, so the copy drops those paths and keeps the function.
$(SEQ_BUILD)/sg13g2_stdcell_icarus.v: $(SEQ_CELLS)/verilog/sg13g2_stdcell.v
	mkdir -p $(SEQ_BUILD)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d}' $< > $@

$(SEQ_BUILD)/seq_rtl.vvp: tests/seq_tb.sv rtl/haspr_seq.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

$(SEQ_BUILD)/seq_gate.vvp: tests/seq_tb.sv $(SEQ_BUILD)/haspr_seq.v $(SEQ_BUILD)/sg13g2_stdcell_icarus.v
	iverilog -g2012 -Wno-timescale -o $@ $^ $(SEQ_CELLS)/verilog/sg13g2_udp.v

seq-sim: $(SEQ_BUILD)/seq_rtl.vvp $(SEQ_BUILD)/seq_gate.vvp
	vvp -n $(SEQ_BUILD)/seq_rtl.vvp > $(SEQ_BUILD)/seq_rtl.log || { tail -n 20 $(SEQ_BUILD)/seq_rtl.log; exit 1; }
	vvp -n $(SEQ_BUILD)/seq_gate.vvp > $(SEQ_BUILD)/seq_gate.log || { tail -n 20 $(SEQ_BUILD)/seq_gate.log; exit 1; }
	grep -H -E '^(checks|unknown_outputs|failures) =' $(SEQ_BUILD)/seq_rtl.log $(SEQ_BUILD)/seq_gate.log

# COMMAND BENCHES
# Both print their figures and fail only when a simulation cannot be built or
# run, which shows as a log without its summary. The images are always rebuilt,
# so a patched copy of the RTL is never judged on an old image.
SEQ_MODEL := tests/seq_bench.sv model/haspr_model.sv rtl/haspr_seq.sv

seq-bench:
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/seq_bench.vvp $(SEQ_MODEL)
	vvp -n $(SEQ_BUILD)/seq_bench.vvp > $(SEQ_BUILD)/seq_bench.log 2>&1; \
	  grep -q '^failures = ' $(SEQ_BUILD)/seq_bench.log || { tail -n 20 $(SEQ_BUILD)/seq_bench.log; exit 1; }
	grep -E '^(checks|failures) = ' $(SEQ_BUILD)/seq_bench.log

# seq_tb stops with an error on any failure, after its summary.
seq-reset: $(SEQ_BUILD)/haspr_seq.v $(SEQ_BUILD)/sg13g2_stdcell_icarus.v
	iverilog -g2012 -Wall -Wno-timescale -o $(SEQ_BUILD)/seq_reset_rtl.vvp tests/seq_tb.sv rtl/haspr_seq.sv
	iverilog -g2012 -Wno-timescale -o $(SEQ_BUILD)/seq_reset_gate.vvp tests/seq_tb.sv \
	  $(SEQ_BUILD)/haspr_seq.v $(SEQ_BUILD)/sg13g2_stdcell_icarus.v $(SEQ_CELLS)/verilog/sg13g2_udp.v
	for netlist in rtl gate; do \
	  vvp -n $(SEQ_BUILD)/seq_reset_$$netlist.vvp > $(SEQ_BUILD)/seq_reset_$$netlist.log 2>&1; \
	  grep -q '^unknown_outputs = ' $(SEQ_BUILD)/seq_reset_$$netlist.log \
	    || { tail -n 20 $(SEQ_BUILD)/seq_reset_$$netlist.log; exit 1; }; \
	done
	awk '/^unknown_outputs = / { count[FILENAME ~ /gate/ ? "gate" : "rtl"] = $$3 } \
	  END { print "unknown_outputs_rtl = " count["rtl"]; print "unknown_outputs_gate = " count["gate"]; \
	        print "unknown_outputs = " count["rtl"] + count["gate"] }' \
	  $(SEQ_BUILD)/seq_reset_rtl.log $(SEQ_BUILD)/seq_reset_gate.log

# NGSPICE
$(SEQ_BUILD)/.spiceinit:
	mkdir -p $(SEQ_BUILD)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
	  'osdi $(SEQ_OSDI)/psp103.osdi' 'osdi $(SEQ_OSDI)/psp103_nqs.osdi' \
	  'osdi $(SEQ_OSDI)/r3_cmc.osdi' 'osdi $(SEQ_OSDI)/mosvar.osdi' > $@

seq-spice: $(SEQ_BUILD)/haspr_seq.spice $(SEQ_BUILD)/.spiceinit benches/seq_spice_check.sp
	cd $(SEQ_BUILD) && ngspice -b $(abspath benches/seq_spice_check.sp) > seq_spice_check.log 2>&1 \
	  || { tail -n 30 seq_spice_check.log; exit 1; }
	tr '\r' '\n' < $(SEQ_BUILD)/seq_spice_check.log \
	  | grep -E '^(Transient analysis time|Transient timepoints|i_sleep_na|drift_pct|temp_c|failures) ='
