# Haspr build: leaf netlists from xschem, the sequencer in kit cells, the depletion fits, and the testbench vectors.

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := haspr_halfcell haspr_bitcell haspr_latch haspr_precharge haspr_writedrv haspr_senseamp \
         haspr_rowdec haspr_timing haspr_footer haspr_header
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CORNERS := tt_1p20V_25C:tt:25:1.20 ss_1p08V_m20C:ss:-20:1.08 ff_1p32V_85C:ff:85:1.32 \
           sf_1p08V_m20C:sf:-20:1.08 fs_1p08V_85C:fs:85:1.08

.PHONY: all deps netlists layout extract png vectors depletion rules test function crossings pin-timing clean
all: deps netlists layout seq seq-flow seq-final-spice vectors depletion

deps:
	python3 -m pip install -q -r requirements.txt

# NETLISTS
# Each xschem run finds our own symbols (the half cell) in xschem/ and keeps its undo in memory, so parallel runs can't collide.
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { grep 'IS MISSING' $@; rm -f $@; echo "xschem could not find a symbol for $*"; exit 1; }

# LAYOUT
# The drawn column, from its Magic script, which writes its GDS relative to the checkout's root.
# The old GDS is removed first, so that a script that stops half way leaves none behind.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/haspr_column.gds
build/layout/haspr_column.gds: layout/haspr_column.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/haspr_column.log 2>&1 < /dev/null
	@test -s $@ || { cat build/layout/haspr_column.log; echo "Magic wrote no GDS for haspr_column"; exit 1; }

# The flat extracted column that the macro testbenches simulate, written by the sign-off tool.
extract: build/extracted/haspr_column.spice
build/extracted/haspr_column.spice: build/layout/haspr_column.gds $(NETLISTS) spice/haspr_column.sp
	signoff extract signoff/haspr_column.toml haspr_column
	@test -s $@ || { echo "signoff extract wrote no netlist for haspr_column"; exit 1; }

png: doc/haspr_column.png
doc/haspr_column.png: build/layout/haspr_column.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# VECTORS
vectors:
	python3 scripts/gen_vectors.py --out benches/vectors
	python3 scripts/gen_read_mc.py --out benches/vectors

# DEPLETION-LAW FITS
depletion:
	@for entry in $(CORNERS); do \
	  set -- $$(echo $$entry | tr ':' ' '); \
	  python3 -m haspr.depletion fit --corner $$1 --process $$2 --temp $$3 --vdd $$4 --out build/depletion || exit 1; \
	done

# KIT RULES OF OUR OWN
# LU.b and the wide-metal spacings, which the kit's KLayout deck leaves out.
rules: build/layout/haspr_column.gds
	python3 scripts/rules.py $< haspr_column

include rtl/seq.mk
include flow/flow.mk
include doc/plots.mk
include model/model.mk

test: deps netlists seq extract
	python3 -m pytest -q tests

# The typical-corner function testbench, the main job.
function: deps netlists seq seq-final-spice layout
	signoff sim signoff/haspr.toml function --corner tt_1p20V_25C

# CROSSINGS OUTSIDE CI
# Slow devices hot and fast devices cold, which the five corners leave out. Run once and recorded.
# Slow and hot at 1.08 V, fast and cold at 1.32 V, fast and hot at 1.08 V
SS_HOT = --corner ss_1p08V_m20C --at temp=85
FF_COLD = --corner ff_1p32V_85C --at temp=-20
FF_HOT_LOW = --corner ff_1p32V_85C --at vdd=1.08 --at temp=85

crossings: deps netlists seq seq-final-spice layout vectors
	signoff sim signoff/haspr.toml access snm $(SS_HOT) --out build/crossings/ss_hot -j 2
	signoff sim signoff/haspr.toml access snm $(FF_COLD) --out build/crossings/ff_cold -j 2
	signoff sim signoff/haspr.toml hold $(SS_HOT) --samples 40 --out build/crossings/ss_hot_hold -j 2
	signoff sim signoff/haspr.toml sleep $(SS_HOT) --samples 0 --out build/crossings/ss_hot_sleep -j 2
	signoff sim signoff/haspr.toml hold $(FF_HOT_LOW) --samples 40 --out build/crossings/ff_hot_low_hold -j 2
	signoff sim signoff/haspr.toml sleep snm $(FF_HOT_LOW) --samples 0 --out build/crossings/ff_hot_low_sleep -j 2
	signoff sim signoff/haspr.toml read_mc $(SS_HOT) --samples 40 --out build/crossings/ss_hot_read -j 2
	signoff sim signoff/haspr.toml read_mc $(FF_HOT_LOW) --samples 40 --out build/crossings/ff_hot_low_read -j 2

# Setup and hold of every input class at the five corners, for the datasheet
PIN_JOBS ?= 2
pin-timing: deps netlists layout
	signoff sim signoff/haspr.toml input_setup --out build/pin_timing -j $(PIN_JOBS)

clean:
	rm -rf build
