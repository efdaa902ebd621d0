# ------------------------------------------------------------------------------
# Makefile   meadow-tally build, benches and CI
# ------------------------------------------------------------------------------

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2
export TMPDIR   := /tmp

PYTHON   ?= python3
CONFIG   := signoff/meadow_tally.toml
CORNER   ?= tt_1v20_27c
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
KIT_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/netlists/%.spice,$(SCHEMATICS))
RTL        := rtl/dither.sv rtl/dwa.sv rtl/mod_logic.sv
LEVELS     := $(filter-out spice/digital%,$(wildcard spice/*.spice))

.PHONY: all setup netlists logic layout layout-png test dc signoff ci overload pd-exit flash-mismatch power-ctl \
        crossings crossing-blocks crossing-flash count clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

all: setup netlists logic layout

setup: build/.setup

build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<

logic: build/logic/mod_logic.spice build/logic/digital_events.vvp

build/logic/mos_area.lib: scripts/mos_liberty.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/mos_liberty.py $(KIT_LIB) $(KIT_CELLS) $@

build/logic/mod_logic.v: $(RTL) scripts/synth_logic.tcl build/logic/mos_area.lib
	@mkdir -p $(@D)
	LOGIC_OUT=$(@D) yosys -q -l $(@D)/synth.log -c scripts/synth_logic.tcl

build/logic/mod_logic.spice: build/logic/mod_logic.v scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(KIT_CELLS) $@

# the drawn VCO core; Magic leaves EXTBlock out of its GDS, so it is added after
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl scripts/gds_extblock.py
	@mkdir -p $(@D)
	rm -f $(@D)/*.mag $@
	cd $(@D) && LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/vco_core.tcl < /dev/null > magic.log 2>&1
	$(PYTHON) scripts/gds_extblock.py $@

layout-png: build/layout/vco_core.gds
	$(PYTHON) scripts/layout_png.py $< doc/vco_core_layout.png

# the logic and sampler of the whole-modulator runs, for d_cosim
build/logic/digital_events.vvp: $(RTL) rtl/sampler.sv spice/digital_events.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Tests and benches
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

dc: all
	signoff sim $(CONFIG) dc_pos dc_neg --corner $(CORNER) --samples 0 -j 2

signoff: all
	signoff run $(CONFIG) -j $(shell echo $$(( $$(nproc) * 3 / 2 )))

ci: test signoff

# runs outside CI, results recorded in doc/
overload: all
	signoff sim $(CONFIG) overload --corner $(CORNER)

pd-exit: all
	signoff sim $(CONFIG) pd_exit --corner $(CORNER)

flash-mismatch: all
	signoff sim $(CONFIG) flash --corner tt_1v20_27c --samples 10 -j 2 --out build/flash_mismatch
	$(PYTHON) scripts/flash_thresholds.py --summary build/flash_mismatch

power-ctl: all
	signoff sim $(CONFIG) power_ctl -j 3 --out build/power_ctl

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# longest benches first, so that the three jobs stay busy to the end
CROSSING_CONFIG  := crossings/crossings.toml
CROSSINGS        := ff_1v08_125c ss_1v08_125c ff_1v32_m40c ff_1v32_125c_rc_wcs ss_1v08_m40c_rc_bcs ss_1v32_125c \
                    ff_1v08_m40c
CROSSING_BENCHES := vco idle wake frontend ota power_ctl startup ota_offset integrator_wake
CROSSING_RUNS    := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSINGS),build/crossings/$(bench).$(corner).log))
CROSSING_FLASH   := $(foreach corner,$(CROSSINGS),build/crossings/flash.$(corner).log)

# The flash runs after the other blocks. A failed run does not stop the others, and the target fails at the end,
# so that one stop does not hide the other crossings.
crossings: all
	rm -rf build/crossings
	status=0; \
	$(MAKE) -k -j 3 crossing-blocks || status=1; \
	$(MAKE) -k -j 3 crossing-flash || status=1; \
	grep -h -e '^row ' -e '^cpu ' -e '^exit ' $(CROSSING_RUNS) $(CROSSING_FLASH); \
	exit $$status

crossing-blocks: $(CROSSING_RUNS)

crossing-flash: $(CROSSING_FLASH)

# one bench at one crossing: signoff's output, then its CPU time and exit status
build/crossings/%.log:
	@mkdir -p $(@D)
	@run="$(subst ., ,$*)"; set -- $$run; \
	/usr/bin/time -f "cpu $$1 $$2 %U s user %S s system" -o $@.cpu \
	  signoff sim $(CROSSING_CONFIG) $$1 --corner $$2 --samples 0 -j 1 --out build/crossings/$$1/$$2 > $@ 2>&1; \
	status=$$?; cat $@.cpu >> $@; rm -f $@.cpu; echo "exit $$1 $$2 $$status" >> $@; \
	echo "$$1 at $$2: exit $$status"; exit $$status

# the macro with its logic as kit cells, then the netlist of the whole-modulator runs
count: all
	$(PYTHON) scripts/count_devices.py meadow_tally build/netlists/*.spice $(LEVELS) spice/digital.spice \
	  build/logic/mod_logic.spice $(KIT_CELLS)
	$(PYTHON) scripts/count_devices.py meadow_tally build/netlists/*.spice $(LEVELS) spice/digital_events.spice \
	  $(KIT_CELLS)

clean:
	rm -rf build spec
