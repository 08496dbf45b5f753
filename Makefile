# Igula build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/igula.toml
CORNER ?= tt

.PHONY: all rtl layout layout-png test pytest signoff channel sim overload crossings clean

all: rtl

# controller for the ngspice co-simulation
# Transistor runs calibrate on two pairs and idle only as long as the OTA input common mode needs, to keep the
# channel bench short; silicon keeps the defaults of 1024 pairs and 64 idle clocks.
IDLE_CLOCKS ?= 32
rtl: build/rtl/igula_ctrl.vvp build/rtl/fpn_sequence.vvp build/rtl/power_sequence.vvp build/rtl/convert_sequence.vvp

build/rtl/igula_ctrl.vvp: rtl/igula_ctrl.sv Makefile
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -P igula_ctrl.PAIRS=2 -P igula_ctrl.IDLE_CLOCKS=$(IDLE_CLOCKS) -o $@ $<

# bench sequencers of the short runs
# The fpn run idles as long as the channel bench, so that its dark conversion sees a settled common mode.
SEQUENCE_fpn := -P sequencer.MODE=0 -P sequencer.IDLE=32
SEQUENCE_power := -P sequencer.MODE=1 -P sequencer.IDLE=32
SEQUENCE_convert := -P sequencer.MODE=2 -P sequencer.IDLE=16

build/rtl/%_sequence.vvp: benches/sequencer.sv Makefile
	mkdir -p build/rtl
	$(IVERILOG) -g2012 $(SEQUENCE_$*) -o $@ $<

# drawn blocks, from the kit's PCells; needs KLayout's Python module
LAYOUT_SOURCES := layout/draw.py layout/ota.py layout/mdac.py ip/mdac.sp
layout: build/layout/ota.gds build/layout/mdac.gds

build/layout/ota.gds build/layout/mdac.gds &: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/draw.py --out build/layout

# the layout pictures of the README, committed
layout-png: $(LAYOUT_SOURCES)
	$(PYTHON_EXE) layout/draw.py --out build/layout --png doc

pytest:
	$(PYTHON) -m pytest -q scripts/tests

# the test command of the README and of CI
test: rtl pytest signoff

# every configuration in signoff/, whole
signoff: rtl layout
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# the main job: the channel bench at one corner
channel: rtl
	signoff sim $(CONFIG) channel --corner $(CORNER)

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the converter's recovery after an overexposed pixel, outside CI
overload: rtl
	signoff sim benches/overload.toml overload --corner $(CORNER)

# each block's shortest bench once at every crossing corner, outside CI; benches run side by side
CROSSING_BENCHES := startup cds_loop cds_step settle loop convert comparator phases shifter
CROSSING_CORNERS := ss_hot ff_cold ff_hot_low ss_cold_bcs ff_hot_wcs

crossings: rtl
	rm -rf build/crossings && mkdir -p build/crossings
	printf '%s\n' $(CROSSING_BENCHES) | xargs -P 8 -I{} sh -c 'for corner in $(CROSSING_CORNERS); do \
	  rm -f build/signoff/crossings.sim.{}/spec/table.md; \
	  signoff sim benches/crossings.toml {} --corner $$corner > build/crossings/{}@$$corner.log 2>&1; \
	  cp build/signoff/crossings.sim.{}/spec/table.md build/crossings/{}@$$corner.md 2>/dev/null; done'
	$(PYTHON) scripts/crossings_table.py

clean:
	rm -rf build
