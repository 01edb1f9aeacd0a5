# MODEL SWEEPS
# Block runs and the model at each point: access against VDD at each corner's temperature and
# against temperature at its VDD, which also gives the retention current against temperature.
# Outside CI; the tables in doc/sweeps name the commit they came from.

SWEEP_CORNERS := tt_1p20V_25C,ss_1p08V_m20C,ff_1p32V_85C,sf_1p08V_m20C,fs_1p08V_85C
SWEEP_VDD := 1.08,1.2,1.32
SWEEP_TEMP := -20,25,55,85
SWEEP_JOBS ?= 6

.PHONY: sweeps
sweeps:
	rm -rf build/sweeps
	mkdir -p build/sweeps
	-signoff sim signoff/haspr.toml model_sweep --corner $(SWEEP_CORNERS) --at vdd=$(SWEEP_VDD) -j $(SWEEP_JOBS) \
	  --out build/sweeps/vdd > build/sweeps/vdd.log 2>&1
	-signoff sim signoff/haspr.toml model_sweep --corner $(SWEEP_CORNERS) --at temp=$(SWEEP_TEMP) -j $(SWEEP_JOBS) \
	  --out build/sweeps/temp > build/sweeps/temp.log 2>&1
	python3 scripts/sweep_table.py build/sweeps/vdd build/sweeps/temp --corners $(SWEEP_CORNERS) \
	  --run "make sweeps at commit $$(git rev-parse --short HEAD) (signoff sim model_sweep)" --out doc/sweeps
