# stoke-latch: 10-bit 1 MS/s SAR ADC in SKY130

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sar_adc.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

.PHONY: all logic gmid generated sizing layout picture convert flow test pytest signoff crossings crossing-adc \
	mux-records records plots packages clean

all: packages logic gmid generated layout

# Python packages that the scripts and tests import
packages: build/.packages

build/.packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	mkdir -p build
	touch $@

# SAR logic for d_cosim, the core and the multiplexed mode; vlnggen names the library after a .v
# source only, so it is moved
logic: build/logic/sar_logic_cosim.so build/logic_mux/sar_logic_mux_cosim.so

build/logic/sar_logic_cosim.so: rtl/sar_logic.sv rtl/sar_logic_cosim.sv
	rm -rf build/logic/_obj_dir build/logic/.so
	mkdir -p build/logic
	cd build/logic && ngspice vlnggen -- -j 2 --top-module sar_logic_cosim ../../rtl/sar_logic.sv ../../rtl/sar_logic_cosim.sv
	mv build/logic/.so $@

MUX_RTL := rtl/sar_logic.sv rtl/channel_sequencer.sv rtl/sar_logic_mux.sv rtl/sar_logic_mux_cosim.sv

build/logic_mux/sar_logic_mux_cosim.so: $(MUX_RTL)
	rm -rf build/logic_mux/_obj_dir build/logic_mux/.so
	mkdir -p build/logic_mux
	cd build/logic_mux && ngspice vlnggen -- -j 2 --top-module sar_logic_mux_cosim $(addprefix ../../,$(MUX_RTL))
	mv build/logic_mux/.so $@

# gm/ID tables from the kit
gmid: build/gmid/.done

build/gmid/.done: build/.packages stoke/gmid.py stoke/gmid_sweep.py
	$(PYTHON) -m stoke.gmid build --out build/gmid
	touch $@

# regular netlists typed out by script; signoff compares them with the committed copies
generated: build/generated/cdac.sp build/generated/input_mux.sp build/generated/settling.sp build/generated/sizing.md \
	build/generated/mux_conversion.sp build/generated/mux_conversion_core.sp build/generated/mux_records.sp \
	build/generated/mux_records_core.sp

build/generated/cdac.sp: circuits/gen_cdac.py
	mkdir -p build/generated
	$(PYTHON) circuits/gen_cdac.py -o $@

build/generated/input_mux.sp: circuits/gen_input_mux.py
	mkdir -p build/generated
	$(PYTHON) circuits/gen_input_mux.py -o $@

build/generated/settling.sp: benches/gen_settling.py
	mkdir -p build/generated
	$(PYTHON) benches/gen_settling.py -o $@

build/generated/mux_%_core.sp: benches/gen_mux_conversion.py benches/conversion.sp
	mkdir -p build/generated
	$(PYTHON) benches/gen_mux_conversion.py mux_$* --core -o $@

build/generated/mux_%.sp: benches/gen_mux_conversion.py benches/conversion.sp
	mkdir -p build/generated
	$(PYTHON) benches/gen_mux_conversion.py mux_$* -o $@

build/generated/sizing.md: build/gmid/.done stoke/sizing.py circuits/preamp.sp circuits/latch.sp
	mkdir -p build/generated
	$(PYTHON) -m stoke.sizing --out $@

sizing: gmid
	$(PYTHON) -m stoke.sizing --out doc/sizing.md

# comparator, array and switch layouts, drawn by script from the kit's device generators
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SWITCH_GDS := build/layout/sample_switch.gds build/layout/sample_switch_range.gds

layout: build/layout/comparator.gds build/layout/cdac.gds build/layout/cdac.spice $(SWITCH_GDS)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	grep -q "^magic_drc_errors = 0$$" build/layout/$*.log || (grep "^drc" build/layout/$*.log; exit 1)

# the array reads its unit counts and device sizes from its schematic
build/layout/cdac.gds: circuits/cdac.sp

# Both switch sizes come from one script, which reads their sizes from the schematics and prints
# one DRC count a cell
$(SWITCH_GDS) &: layout/sample_switch.tcl layout/geometry.tcl circuits/sample_switch.sp circuits/sample_switch_range.sp
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< > build/layout/sample_switch.log 2>&1 || (tail -20 build/layout/sample_switch.log; exit 1)
	test "$$(grep -c "^magic_drc_errors = 0$$" build/layout/sample_switch.log)" -eq 2 || (grep "^drc" build/layout/sample_switch.log; exit 1)

# The array's netlist for the benches: Magic's capacitance-only extraction of the flattened array,
# with no coupling capacitance dropped, then each transistor's fingers merged into one instance
# with m, which keeps every MIM unit its own device. The merge makes the whole-converter benches
# several times faster (see README).
build/layout/cdac.spice: build/layout/cdac.gds layout/extract.tcl stoke/fingers.py
	rm -f build/layout/cdac_fingers.spice $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl cdac > build/layout/cdac_extract.log 2>&1 || (tail -20 build/layout/cdac_extract.log; exit 1)
	grep -q "^extracted build/layout/cdac_fingers.spice$$" build/layout/cdac_extract.log || (tail -20 build/layout/cdac_extract.log; exit 1)
	$(PYTHON) -m stoke.fingers build/layout/cdac_fingers.spice -o $@

# picture of the layout for the documents
PYTHON_EXE ?= python3

picture: doc/comparator_layout.png doc/cdac_layout.png doc/sample_switch_layout.png

doc/comparator_layout.png: build/layout/comparator.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/comparator.gds $@ --cell comparator

doc/cdac_layout.png: build/layout/cdac.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/cdac.gds $@ --cell cdac --width 900 --height 520

doc/sample_switch_layout.png: build/layout/sample_switch.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/sample_switch.gds $@ --cell sample_switch --width 720 --height 460

# The bench pattern converted at typical on transistors. signoff sim runs a bench once for each
# `at` variant of its rows, so the supply-skew row would add a second conversion; --at puts every
# row on the plain supplies, and the rows then share one run.
convert: packages logic layout
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt --at vddd_offset=0 -j 1

# the logic through the stock OpenROAD flow, with slack at both slow and both fast corners
flow:
	$(PYTHON) -m stoke.flow build/flow

# each block's shortest bench at the crossings of the supply and temperature ranges, outside CI
CROSSINGS := ss_low_hot,ff_low_hot,ff_high_cold,ss_low_rc,ff_high_rc
CROSSING_BENCHES := switch settling tracking range delay noise offset array mux_tracking
CROSSING ?= ss_low_hot

crossings: logic layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 5 -j $(JOBS) --out build/crossings

# the whole converter at one crossing, for the worst one that `make crossings` finds
crossing-adc: logic layout
	$(SIGNOFF) sim benches/crossings.toml adc_dc --corner $(CROSSING) -j 1 --out build/crossings-adc

# eight enabled channels of the multiplexed converter at typical and slow-cold, outside CI; the
# results are in doc/mux_records.md
mux-records: logic layout
	$(SIGNOFF) sim benches/mux_records.toml mux_records --corner tt,ss_cold -j 2 --out build/mux-records

# long records on the model, outside CI: the model bench at every corner and draw, then the ramp
# histogram and the SNDR sweeps on the parameters that each run recorded
RECORDS := build/records

records: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j $(JOBS) --out $(RECORDS)
	$(PYTHON) -m stoke.records $(RECORDS)/spec/model --out doc/records.md --curves $(RECORDS)/curves.json \
		--command "make records, commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)"

# datasheet plots from the long records
plots: records picture
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py $(RECORDS) doc

pytest: all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; all run even if one fails
# The converter's configuration holds nearly all the runs, so it takes every core, and the drawn
# blocks' configurations run beside it on one core each, which keeps CI within 30 minutes with the
# multiplexed benches. Each writes a log of its own, printed whole once all have ended.
signoff: all
	mkdir -p build/signoff-logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
		jobs=1; [ "$$config" = "$(CONFIG)" ] && jobs=$(JOBS); \
		name=$$(basename $$config .toml); \
		$(SIGNOFF) run $$config -j $$jobs > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
		wait $${entry%%:*} || status=1; \
		echo "== signoff run signoff/$${entry#*:}.toml"; cat build/signoff-logs/$${entry#*:}.log; \
	done; \
	exit $$status

# pytest runs beside the sign-off, which keeps its minute and a half off the CI's wall time
test: all
	$(MAKE) -j2 pytest signoff

clean:
	rm -rf build
