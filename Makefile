export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

CELLS := vitsar_bootstrap vitsar_bottom_switch vitsar_switch_driver vitsar_enable_delay \
         vitsar_dac_driver vitsar_comparator vitsar_vcm
NETLISTS := $(CELLS:%=build/netlists/%.spice)

# the CDAC driver's output devices scale with its plate, 1 for the MSB
PARAMS_vitsar_dac_driver := scale=1

.PHONY: all netlists rtl sim test blocks layout snapshot supply-sweep crossings clean

all: $(VENV)/installed netlists rtl layout

# PYTHON PACKAGES
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS) spice/vitsar_cdac.spice spice/vitsar_cdac_bits.spice

# xschem leaves the top level commented out, so the sed turns it into a subcircuit
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/netlists --netlist_filename $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@# subcircuit parameters with their defaults
	$(if $(PARAMS_$*),sed -i -e '/^\.subckt $* /s/$$/ $(PARAMS_$*)/' $@)
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

spice/vitsar_cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py > $@.tmp && mv $@.tmp $@

# the simulation form, one device a plate; the drawn tile keeps the units
spice/vitsar_cdac_bits.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py --per-bit > $@.tmp && mv $@.tmp $@

# LAYOUT
# Magic exits with 0 after an error in a script, so its log is searched too.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/vitsar_sampler.gds build/layout/vitsar_cdac_tile.gds \
        build/netlists/vitsar_sampler_lvs.spice build/netlists/vitsar_cdac_tile_lvs.spice

# Magic exits 0 after a Tcl error, so its log is searched as well
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@! grep -A3 '^Error parsing' build/layout/$*.log
	@test -s $@

build/layout/vitsar_sampler.gds: layout/sampler_cells.tcl

# The drawn core is compared against its children's netlists. Estimated wire
# loads are dropped, because LVS would count them as devices.
build/netlists/vitsar_sampler_lvs.spice: build/netlists/vitsar_bootstrap.spice \
    build/netlists/vitsar_bottom_switch.spice spice/vitsar_sampler.spice
	cat $^ | grep -v -i -e '^x[^ ]* .* cparasitic' -e '^\.end$$' > $@

build/netlists/vitsar_cdac_tile_lvs.spice: spice/vitsar_cdac_tile.spice
	cp $< $@

# the committed picture of the core, remade by hand after a layout change
snapshot: build/layout/vitsar_sampler.gds layout/snapshot.py
	$(PYTHON) layout/snapshot.py $< doc/vitsar_sampler.png 1400

# SEQUENCER
rtl: build/rtl/vitsar_seq.vvp

build/rtl/vitsar_seq.vvp: rtl/vitsar_seq_cosim.sv rtl/vitsar_seq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# RUNS
# sim converts the eight-point ramp at the typical corner and prints the codes
sim: all
	signoff sim signoff/vitsar.toml ramp --corner tt
	@grep '^codes' build/signoff/vitsar.sim.ramp/spec/ramp/tt/command.log

test: all
	$(PYTHON) -m pytest -q tests
	@# the drawn core's run is short, so it goes beside the converter's
	signoff run signoff/vitsar_sampler.toml > build/signoff_sampler.log 2>&1 & core=$$!; \
	signoff run signoff/vitsar.toml; converter=$$?; \
	wait $$core; drawn=$$?; cat build/signoff_sampler.log; \
	test $$converter -eq 0 && test $$drawn -eq 0
	@echo "signoff/pending:"
	@cat signoff/pending

# block benches at the three corners, outside CI
BLOCK_BENCHES := bootstrap bottom_switch dac_driver enable_delay vcm comparator comparator_leak
blocks: all
	@for bench in $(BLOCK_BENCHES); do for corner in tt slow fast; do \
	  signoff sim signoff/vitsar.toml $$bench --corner $$corner || exit 1; done; done

# train delay sweep of the supply bench, outside CI; its figures are recorded
# in doc/supply_sweep.rst and set the delays that CI keeps
supply-sweep: all
	@for corner in tt slow fast; do \
	  signoff sim signoff/vitsar.toml supply_sweep --corner $$corner \
	    --out build/signoff/supply_sweep.$$corner || exit 1; \
	  grep -h -e 'mean code' -e 'worst delay' -e 'code_shift_lsb' \
	    build/signoff/supply_sweep.$$corner/spec/supply_sweep/$$corner/run.log; done

# each block's shortest bench at the crossings of the corners, outside CI
crossings: all
	signoff run sweeps/crossing.toml

clean:
	rm -rf build
