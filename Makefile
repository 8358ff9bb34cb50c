SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps bench test pytest signoff clean

all: logic layout model

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

bench: deps all
	signoff sim signoff/klarefcal.toml refcal --corner tt

test: deps pytest signoff

pytest: deps
	python3 -m pytest -q tests

signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || status=1; \
	  echo "== $$config: $$(( $$(date +%s) - start )) s wall"; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# LOGIC
LOGIC_SOURCES := logic/kr_cal_sar.sv logic/kr_cal_sar_cosim.sv

.PHONY: logic sar-rtl

logic: build/logic/kr_cal_sar_cosim.vvp

build/logic/kr_cal_sar_cosim.vvp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	iverilog -g2012 -Wall -s kr_cal_sar_cosim -o $@ $(LOGIC_SOURCES)

sar-rtl: logic
	bash benches/sar_rtl.sh

.PHONY: sar-flow

sar-flow:
	bash benches/sar_flow.sh

# COEFFICIENTS AND RESISTORS
.PHONY: cases coeff

cells/kr_res_array.spice: scripts/gen_res_array.py
	python3 scripts/gen_res_array.py

cases:
	python3 tests/cases/make_cases.py

coeff:
	signoff sim signoff/klarefcal.toml coeff --corner tt

# AMPLIFIER, TRIM DAC AND START-UP
# The characterisation behind the amplifier notes: every bench at three corners, then 20 fixed-seed
# mismatch samples of the offset and comparator benches.
.PHONY: dac-sweep amp-char startup-release

dac-sweep:
	signoff sim signoff/klarefcal.toml dac_sweep --corner ff_hot -j 2

startup-release:
	signoff sim signoff/klarefcal.toml startup_release --corner tt,ss_cold,ff_hot -j 3

amp-char:
	signoff sim signoff/klarefcal.toml amp_open dac_sweep amp_cmp --corner tt,ss_cold,ff_hot -j 6
	signoff sim signoff/klarefcal.toml amp_open --corner tt,ss_cold,ff_hot --at vcm=0.33 -j 3
	signoff sim signoff/klarefcal.toml amp_offset --corner tt,ss_cold,ff_hot --samples 20 -j 6
	signoff sim signoff/klarefcal.toml amp_cmp --corner tt,ff_hot --samples 20 -j 6

# RECORDED RUNS
# Results go into the notes on recorded runs. REC_CONFIG may name a scratch copy of the configuration.
REC_CONFIG ?= signoff/klarefcal.toml
REC_NAME := $(basename $(notdir $(REC_CONFIG)))
REC_PLANTS := -8.5,-5.6,-2.8,0,2.8,5.6,8.5

.PHONY: refcal-res-mismatch tc-planted-offset refcal-sigma-60

refcal-res-mismatch: logic
	signoff sim $(REC_CONFIG) refcal --corner tt --samples 20 -j 2
	signoff sim $(REC_CONFIG) rec_refcal_res --corner tt --samples 20 -j 2
	python3 benches/rec_share.py build/signoff/$(REC_NAME).sim.refcal/spec/refcal \
	  build/signoff/$(REC_NAME).sim.rec_refcal_res/spec/rec_refcal_res

refcal-sigma-60: logic layout
	signoff sim $(REC_CONFIG) refcal --corner tt --samples 60 -j 6

tc-planted-offset: logic
	signoff sim $(REC_CONFIG) rec_tc_offset --corner tt,ss_cold,ff_hot --at plant_mv=$(REC_PLANTS) -j 2

# Held code at tt: DC temperature sweeps against power-up, and the tc sweep stepped each way from the last point
.PHONY: dc-state tc-stepped

dc-state: logic layout
	signoff sim $(REC_CONFIG) rec_dc_state --corner tt

tc-stepped: logic layout
	signoff sim $(REC_CONFIG) rec_tc_stepped --corner tt

# CROSSINGS
# Each block's shortest bench, and the whole circuit's, at the crossings of the ranges (scripts/corner_grid.py).
# Outside CI; the results go into the notes on recorded runs. Every command runs, and a missed row fails the
# target at the end.
GRID := build/crossings
.PHONY: crossings-sweep

crossings-sweep: logic layout
	for config in klarefcal_crossings kr_amp kr_core_mirror kr_trim_dac kr_pnp_array kr_res_array; do \
	  python3 scripts/corner_grid.py signoff/$$config.toml $(GRID)/$$config.toml > /dev/null || exit 1; \
	done
	@status=0; \
	signoff sim $(GRID)/klarefcal_crossings.toml loop refcal line startup output_ac -j 6 || status=1; \
	signoff sim $(GRID)/klarefcal_crossings.toml startup_ramp --at ramp_us=1,1000 -j 6 || status=1; \
	signoff sim $(GRID)/kr_amp.toml gain -j 6 || status=1; \
	signoff sim $(GRID)/kr_core_mirror.toml mirror -j 6 || status=1; \
	signoff sim $(GRID)/kr_trim_dac.toml dac -j 6 || status=1; \
	signoff sim $(GRID)/kr_pnp_array.toml pnp -j 6 || status=1; \
	signoff sim $(GRID)/kr_res_array.toml res -j 6 || status=1; \
	exit $$status

# DATASHEET
.PHONY: datasheet-plots

datasheet-plots:
	python3 scripts/datasheet_plots.py

# MODEL
# The model bench compiles its own copy in each run folder; this one is for users and the tests.
.PHONY: model model-samples-tc

model: build/model/klarefcal.osdi

build/model/klarefcal.osdi: model/klarefcal.va
	mkdir -p build/model
	openvaf $< -o $@

# Transistor TC of the first five mismatch samples beside the model's, for the notes on recorded runs
model-samples-tc: logic layout
	signoff sim $(REC_CONFIG) model --corner tt --samples 5 -j 5
	signoff sim $(REC_CONFIG) tc --corner tt --samples 5 -j 5

# LAYOUT
# Magic's generator draws the devices (layout/*.tcl), and layout/draw_core.py places and wires every block.
PYTHON_EXE ?= python3
LAYOUT_CELLS := kr_pnp_array kr_res_array kr_core_mirror kr_trim_dac kr_amp
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
DEVICE_GDS := $(patsubst %,build/layout/devices/%.gds,res_unit mirror_devices dac_devices amp_devices)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

build/layout/devices/%.gds: layout/%.tcl layout/gencell.tcl
	test -n "$(PDK_ROOT)"
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< \
	  > $(@:.gds=.log) 2>&1 || { cat $(@:.gds=.log); exit 1; }
	test -s $@

$(LAYOUT_GDS) &: layout/draw_core.py scripts/gen_res_array.py cells/kr_trim_dac.spice $(DEVICE_GDS)
	test -n "$(PDK_ROOT)"
	$(PYTHON_EXE) layout/draw_core.py

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py
