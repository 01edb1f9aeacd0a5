# DATASHEET PLOTS
# Every corner runs in a folder of its own, so make -j 2 keeps to two ngspice runs at a time.

PLOT_CORNERS := tt_1p20V_25C ss_1p08V_m20C ff_1p32V_85C sf_1p08V_m20C fs_1p08V_85C
PLOT_COMMIT = $$(git rev-parse --short HEAD)
SNM_RUNS := $(PLOT_CORNERS:%=build/signoff/sheet_snm_%)
BITLINE_RUNS := $(PLOT_CORNERS:%=build/signoff/sheet_bitline_%)

.PHONY: plots butterfly-plot bitline-plot timing-plot sweep-plots
plots: butterfly-plot bitline-plot timing-plot sweep-plots
butterfly-plot: doc/butterfly.png
bitline-plot: doc/bitline_capacitance.png
timing-plot: doc/timing.png
sweep-plots: doc/access_sweep.png doc/retention_sweep.png

# READ BUTTERFLY
build/signoff/sheet_snm_%/spec/values.csv: $(NETLISTS) benches/snm.sp
	signoff sim signoff/haspr.toml snm --corner $* -j 1 --out build/signoff/sheet_snm_$*

doc/butterfly.png: scripts/plots.py $(SNM_RUNS:%=%/spec/values.csv)
	python3 scripts/plots.py butterfly $(SNM_RUNS) --out $@ \
	  --label "schematic cell, signoff sim snm at each corner, commit $(PLOT_COMMIT)"

# BITLINE CAPACITANCE
build/signoff/sheet_bitline_%/spec/values.csv: $(NETLISTS) build/layout/haspr_column.gds spice/haspr_column.sp \
                                               haspr/bitline.py haspr/depletion.py
	signoff sim signoff/haspr_column.toml bitline --corner $* -j 1 --out build/signoff/sheet_bitline_$*

doc/bitline_capacitance.png: scripts/plots.py $(BITLINE_RUNS:%=%/spec/values.csv)
	python3 scripts/plots.py bitline $(BITLINE_RUNS) --out $@ \
	  --label "module (depletion law) and extracted column, signoff sim bitline at each corner, commit $(PLOT_COMMIT)"

# SLEEP TIMING
build/plots/timing.vvp: scripts/timing_tb.sv rtl/haspr_seq.sv
	mkdir -p build/plots
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

build/plots/timing.txt: build/plots/timing.vvp
	vvp -n $< > $@

doc/timing.png: build/plots/timing.txt scripts/plots.py
	python3 scripts/plots.py timing $< --out $@ \
	  --label "sequencer RTL simulated in Icarus, commit $(PLOT_COMMIT), CE gating and DOUT from the testbench"

# MODEL SWEEPS
doc/access_sweep.png: doc/sweeps/access.csv scripts/plots.py
	python3 scripts/plots.py access $< --out $@ --label "model figures from make sweeps, tables in doc/sweeps"

doc/retention_sweep.png: doc/sweeps/retention.csv scripts/plots.py
	python3 scripts/plots.py retention $< --out $@ --label "model figures from make sweeps, tables in doc/sweeps"
