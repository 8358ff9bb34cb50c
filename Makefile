SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps bench test pytest signoff clean

all: logic layout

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
	  signoff run $$config || status=1; \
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
	signoff sim signoff/klarefcal.toml amp_open --corner tt,ss_cold,ff_hot --at vcm=0.27 -j 3
	signoff sim signoff/klarefcal.toml amp_offset --corner tt,ss_cold,ff_hot --samples 20 -j 6
	signoff sim signoff/klarefcal.toml amp_cmp --corner tt,ff_hot --samples 20 -j 6

# RECORDED RUNS
# Results go into the notes on recorded runs. REC_CONFIG may name a scratch copy of the configuration.
REC_CONFIG ?= signoff/klarefcal.toml
REC_NAME := $(basename $(notdir $(REC_CONFIG)))
REC_PLANTS := -8.5,-5.6,-2.8,0,2.8,5.6,8.5

.PHONY: refcal-res-mismatch tc-planted-offset

refcal-res-mismatch: logic
	signoff sim $(REC_CONFIG) refcal --corner tt --samples 20 -j 2
	signoff sim $(REC_CONFIG) rec_refcal_res --corner tt --samples 20 -j 2
	python3 benches/rec_share.py build/signoff/$(REC_NAME).sim.refcal/spec/refcal \
	  build/signoff/$(REC_NAME).sim.rec_refcal_res/spec/rec_refcal_res

tc-planted-offset: logic
	signoff sim $(REC_CONFIG) rec_tc_offset --corner tt,ss_cold,ff_hot --at plant_mv=$(REC_PLANTS) -j 2

# DATASHEET
.PHONY: datasheet-plots

datasheet-plots:
	python3 scripts/datasheet_plots.py

# LAYOUT
# Magic's generator draws the devices, and layout/draw_core.py places and wires every block.
PYTHON_EXE ?= python3
LAYOUT_CELLS := kr_pnp_array kr_res_array kr_core_mirror kr_trim_dac kr_amp
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
RES_UNIT_GDS := build/layout/devices/kr_res_unit.gds

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

$(RES_UNIT_GDS): layout/res_unit.tcl
	test -n "$(PDK_ROOT)"
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/res_unit.tcl \
	  > $(dir $@)res_unit.log 2>&1 || { cat $(dir $@)res_unit.log; exit 1; }
	test -s $@

$(LAYOUT_GDS) &: layout/draw_core.py scripts/gen_res_array.py $(RES_UNIT_GDS)
	test -n "$(PDK_ROOT)"
	$(PYTHON_EXE) layout/draw_core.py

MIRROR_DEVICES_GDS := build/layout/devices/kr_mirror_devices.gds

$(MIRROR_DEVICES_GDS): layout/mirror_devices.tcl
	test -n "$(PDK_ROOT)"
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mirror_devices.tcl \
	  > $(dir $@)mirror_devices.log 2>&1 || { cat $(dir $@)mirror_devices.log; exit 1; }
	test -s $@

$(LAYOUT_GDS): $(MIRROR_DEVICES_GDS)

DAC_DEVICES_GDS := build/layout/devices/dac_devices.gds

$(DAC_DEVICES_GDS): layout/dac_devices.tcl
	test -n "$(PDK_ROOT)"
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dac_devices.tcl \
	  > $(dir $@)dac_devices.log 2>&1 || { cat $(dir $@)dac_devices.log; exit 1; }
	test -s $@

$(LAYOUT_GDS): $(DAC_DEVICES_GDS) cells/kr_trim_dac.spice

AMP_DEVICES_GDS := build/layout/devices/amp_devices.gds

$(AMP_DEVICES_GDS): layout/amp_devices.tcl
	test -n "$(PDK_ROOT)"
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/amp_devices.tcl \
	  > $(dir $@)amp_devices.log 2>&1 || { cat $(dir $@)amp_devices.log; exit 1; }
	test -s $@

$(LAYOUT_GDS): $(AMP_DEVICES_GDS)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py
