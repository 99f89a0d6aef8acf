# PewPhasePixel build and checks
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/scratch_%,$(CONFIGS))

.PHONY: all rtl xschem layout pytest signoff test typical crossings clean

all: rtl xschem layout

# leaf netlists from xschem, each a .subckt with the schematic's port order
XSCHEM_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

xschem: $(XSCHEM_NETLISTS)

# undo_type memory: parallel runs otherwise collide in the undo folder under HOME
build/xschem/%.spice: xschem/%.sch
	mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	test -s $@
	! grep -q 'IS MISSING' $@

# synthesis and elaboration of the trim logic, from source
rtl: build/rtl/trim_sar.json

build/rtl/trim_sar.json: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/trim_sar.vvp rtl/trim_sar.sv
	yosys -q -p "read_slang rtl/trim_sar.sv; synth -top trim_sar; write_json $@"

pytest: xschem
	python3 -m pytest -q tests

# the whole sign-off, each configuration, then the open items
# The configurations run side by side, the drawn core's on one core and the channel's on the rest,
# so no more ngspice runs than cores share the machine; each report is printed whole once all
# have ended.
JOBS ?= $(shell nproc)
CHANNEL_JOBS := $(shell expr $(JOBS) - 1 \| 1)

signoff: rtl xschem layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  jobs=$(CHANNEL_JOBS); [ $$name = demod_core ] && jobs=1; \
	  ( $(SIGNOFF) run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# the channel at typical: I, Q and magnitude
typical:
	$(SIGNOFF) sim signoff/pewphasepixel.toml magnitude --corner tt

# crossings of the ranges, power-up and light steps, outside CI; doc/crossings.md records them
crossings: rtl xschem layout
	bash scripts/crossings.sh

clean:
	rm -rf build

# demodulator core layout, and its LVS schematic without the estimated wire loads
layout: xschem
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/demod_core.tcl </dev/null
	grep -hiv '^c[pw]' spice/demod_core.spice build/xschem/sample_switch.spice build/xschem/buffer.spice \
	  build/xschem/offset_dac.spice > build/layout/demod_core.spice
