PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

LEAVES := colpitts taildac bias tuning detector comparator buffer
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
TOP_SPICE := spice/revku.sp spice/core.sp spice/coil.sp spice/cal_logic.sp

.PHONY: FORCE all netlists probes cosim test test-py test-rtl sim clean layout picture rtl-bench mc mc-table flow model-data curves crossings range
all: netlists cosim probes layout

# PROJECT TESTS
test: test-py test-rtl

test-py:
	python3 -m pytest -q tests

# WHOLE CIRCUIT AT TT
sim: all
	signoff sim signoff/revku.toml cal --corner tt

netlists: $(NETLISTS)

# The stress scan saves the junctions of every HBT of the netlist that signoff simulates, so the drawn
# cells are listed from their extraction, whose devices are renumbered. PROBE_VIEW=schematic lists the
# schematics instead, for runs with --schematic; measure.py fails when the list and the run disagree.
DRAWN := colpitts taildac
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
PROBE_VIEW ?= extracted
PROBE_NETLISTS := $(filter-out $(if $(filter extracted,$(PROBE_VIEW)),$(DRAWN:%=build/xschem/%.spice)),$(NETLISTS)) \
  $(if $(filter extracted,$(PROBE_VIEW)),$(EXTRACTED))

probes: build/probes/revku_hbt.sp

build/probes/revku_hbt.sp: scripts/hbt_probes.py $(TOP_SPICE) $(PROBE_NETLISTS) FORCE
	python3 scripts/hbt_probes.py revku xdut $@.new $(TOP_SPICE) $(PROBE_NETLISTS)
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

$(EXTRACTED) &: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/xschem/%.spice) signoff/revku.toml
	signoff extract signoff/revku.toml $(DRAWN) > build/extracted.log 2>&1 || { cat build/extracted.log; exit 1; }

FORCE:

# xschem comments out its top .subckt; restore it so decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/raw $(HOME)/.xschem
	$(XSCHEM) -o build/xschem/raw $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/raw/$*.spice > $@

clean:
	rm -rf build

# CALIBRATION LOGIC
CAL_RTL := rtl/revku_cal.sv

test-rtl: build/tests/rtl/tb_revku_cal.vvp
	vvp -N $<

build/tests/rtl/tb_revku_cal.vvp: $(CAL_RTL) tests/rtl/tb_revku_cal.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_revku_cal -o $@ $^

# d_cosim's ivlng mode loads this with ngspice's installed ivlng.so, ivlng.vpi and libvvp.so.
cosim: build/cosim/revku_cal_cosim.vvp

build/cosim/revku_cal_cosim.vvp: $(CAL_RTL) rtl/revku_cal_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s revku_cal_cosim -o $@ $^

# LOGIC BENCHES AROUND THE MODEL
MODEL_RTL := rtl/revku_model.sv
MODEL_PARAMS ?=
DRAWS ?= 1000

rtl-bench:
	@mkdir -p build/rtl
	bash benches/rtl/run.sh > build/rtl/figures.txt || { cat build/rtl/figures.txt; exit 1; }
	@cat build/rtl/figures.txt
	@awk '/^(failures|unknown_outputs) = / && $$3 != 0 { bad = 1 } END { exit bad }' build/rtl/figures.txt

# MODEL_PARAMS names a file of defparam lines on dut, such as doc/data/model-slow.svh.
# BAND, VDD and CORNER set the calibration point and the corner whose measured spreads are drawn.
BAND ?= 1
VDD ?= 3.3
MC_SEED ?= 20261
MC_ARGS = +draws=$(DRAWS) +seed=$(MC_SEED) +band=$(BAND) +vdd=$(VDD) $(if $(CORNER),+corner=$(CORNER))

mc:
	@mkdir -p build/mc
	iverilog -g2012 -Wall -s tb_mc $(if $(MODEL_PARAMS),-DMODEL_PARAMS='"$(abspath $(MODEL_PARAMS))"') \
	  -o build/mc/tb_mc.vvp benches/rtl/tb_mc.sv $(CAL_RTL) $(MODEL_RTL)
	vvp -N build/mc/tb_mc.vvp $(MC_ARGS) > build/mc/mc.log || { cat build/mc/mc.log; exit 1; }
	@cat build/mc/mc.log

# CALIBRATION MONTE CARLO TABLE
# Four bands at each corner's calibration point, with the model parameters of the corner. A run of
# 1000 draws takes several minutes of one core, so use make -j to run several at once.
MC_CORNERS := tt slow fast slow_hot fast_cold
MC_BANDS := 0 1 2 3
vdd_tt := 3.3
vdd_slow := 3.135
vdd_fast := 3.465
vdd_slow_hot := 3.135
vdd_fast_cold := 3.465
MC_RUNS := build/mc-table/draws$(DRAWS)-seed$(MC_SEED)
MC_LOGS := $(foreach corner,$(MC_CORNERS),$(foreach band,$(MC_BANDS),$(MC_RUNS)/band$(band)-$(corner).log))

mc-table: doc/data/mc-table.csv

doc/data/mc-table.csv: scripts/mc_table.py $(MC_LOGS)
	python3 scripts/mc_table.py -o $@ \
	  --command "make mc-table$(if $(MAKEOVERRIDES), $(MAKEOVERRIDES)), work tree on top of $(shell git rev-parse --short HEAD)" $(MC_LOGS)

build/mc-table/tb_mc-%.vvp: benches/rtl/tb_mc.sv $(CAL_RTL) $(MODEL_RTL) doc/data/model-%.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s tb_mc -DMODEL_PARAMS='"$(abspath doc/data/model-$*.svh)"' -o $@ \
	  benches/rtl/tb_mc.sv $(CAL_RTL) $(MODEL_RTL)

# The logs of each count of draws and seed are kept apart. A failed run leaves only its .part log.
define mc_run
$(MC_RUNS)/band$(1)-$(2).log: build/mc-table/tb_mc-$(2).vvp
	@mkdir -p $$(@D)
	vvp -N $$< +draws=$$(DRAWS) +seed=$$(MC_SEED) +band=$(1) +vdd=$$(vdd_$(2)) +corner=$(2) > $$@.part \
	  || { tail -n 20 $$@.part; exit 1; }
	mv $$@.part $$@
endef
$(foreach corner,$(MC_CORNERS),$(foreach band,$(MC_BANDS),$(eval $(call mc_run,$(band),$(corner)))))

# LOGIC FLOW
flow:
	bash flow/run.sh

# DATASHEET CURVES
# model-data records the model bench at the five corners (about 12 minutes of 5 cores);
# curves draws the model with those parameters and needs matplotlib.
model-data: all
	signoff sim -j 5 signoff/revku.toml model --corner tt,slow,fast,slow_hot,fast_cold --out build/model-data
	@mkdir -p doc/data
	for corner in tt slow fast slow_hot fast_cold; do \
	  cp build/model-data/spec/model/$$corner/icarus/params.svh doc/data/model-$$corner.svh; \
	  cp build/model-data/spec/model/$$corner/points.csv doc/data/model-$$corner-points.csv; \
	  cp build/model-data/spec/model/$$corner/estimate.txt doc/data/model-$$corner-estimate.txt; \
	done

# CROSSINGS OF PROCESS AND TEMPERATURE OUTSIDE THE LOCK, recorded outside CI
CROSSINGS := ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
JOBS ?= 4

crossings: all
	python3 scripts/crossings.py build/crossings
	signoff sim -j $(JOBS) build/crossings/revku.toml cal --corner $(CROSSINGS) --out build/crossings/cal; cal=$$?; \
	  signoff sim -j $(JOBS) build/crossings/revku_core.toml core --corner $(CROSSINGS) --out build/crossings/core; \
	  core=$$?; [ $$cal -eq 0 ] && [ $$core -eq 0 ]

# SWING AFTER CALIBRATION IN EVERY BAND, recorded outside CI
# Every band at every corner, calibrated at vtune = vcc/2 with vtune moved after done, and the code found
# at each corner held at the other temperature and supply ends. CI runs band 1.
RANGE_CORNERS := tt,slow,fast,slow_hot,fast_cold
HOLD_CORNERS := slow,fast,slow_hot,fast_cold

range: all
	signoff sim -j $(JOBS) signoff/revku.toml moved --corner $(RANGE_CORNERS) --at band=0,1,2,3 --out build/range/moved; \
	  moved=$$?; signoff sim -j $(JOBS) signoff/revku.toml hold --corner $(HOLD_CORNERS) --at band=0,1,2,3 \
	  --out build/range/hold; hold=$$?; [ $$moved -eq 0 ] && [ $$hold -eq 0 ]

curves: scripts/curves.py doc/data/model-tt.svh
	python3 scripts/curves.py

# CORE LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/colpitts.gds build/layout/taildac.gds

layout: $(LAYOUT)

picture: doc/layout_core.png

$(LAYOUT) &: layout/core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/layout/magic.log 2>&1
	@if grep -q '^Error' build/layout/magic.log; then grep '^Error' build/layout/magic.log; rm -f $(LAYOUT); exit 1; fi

# LAYOUT PICTURE
doc/layout_core.png: layout/picture.py $(LAYOUT)
	klayout -zz -rd out=$@ -rd cells=build/layout/colpitts.gds,build/layout/taildac.gds -r layout/picture.py
