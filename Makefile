# Schwa build: netlists from the xschem leaves, the co-simulated logic, and sign-off

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
NETLIST  := $(BUILD)/netlist
COSIM    := $(BUILD)/cosim

LEAVES   := schwa_opamp schwa_trimdac schwa_bias schwa_ladder schwa_comparator
LEAF_NETLISTS := $(LEAVES:%=$(NETLIST)/%.spice)

# xschem drops runs with no netlist when HOME lacks .xschem, so give it a
# private one under build/
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all setup schematics netlists cosim cosim-scrambled test signoff sim calibration rules clean
all: netlists cosim cosim-scrambled

# Python packages of the measurement scripts and tests
setup:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(LEAF_NETLISTS) $(NETLIST)/schwa_core.spice

# two leaves are typed out by a script beside them; the tests check that the
# committed schematic is the script's output
schematics:
	python3 circuit/schwa_trimdac_sch.py circuit/schwa_trimdac.sch
	python3 circuit/schwa_comparator_sch.py circuit/schwa_comparator.sch

$(NETLIST)/%.spice: circuit/%.sch
	@mkdir -p $(NETLIST) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST)) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the drawn unit: both leaves and the core above them in one file
$(NETLIST)/schwa_core.spice: circuit/schwa_core.spice $(NETLIST)/schwa_opamp.spice $(NETLIST)/schwa_trimdac.spice
	cat $(NETLIST)/schwa_opamp.spice $(NETLIST)/schwa_trimdac.spice circuit/schwa_core.spice > $@

cosim: $(COSIM)/schwa_cal.so

# vlnggen names its library after the first .v file, the wrapper, so the
# result is renamed to match the model lines of the decks. Registers start
# at zero, the logic's reset state, because no negedge of en reaches the
# model when en is already low at time zero.
$(COSIM)/schwa_cal.so: rtl/schwa_cal.sv rtl/schwa_cal_cosim.v
	@mkdir -p $(COSIM)
	cd $(COSIM) && rm -rf schwa_cal_cosim_obj_dir schwa_cal_cosim.so && \
	  ngspice vlnggen -- -Wall --x-initial 0 $(abspath rtl/schwa_cal.sv) $(abspath rtl/schwa_cal_cosim.v) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(COSIM)/schwa_cal_cosim.so || { cat $(COSIM)/vlnggen.log; exit 1; }
	mv $(COSIM)/schwa_cal_cosim.so $@

cosim-scrambled: $(COSIM)/schwa_cal_scrambled.so

# The startup testbench's logic: a wrapper from bench/ sets every register
# away from its reset state at time zero. vlnggen names the library after the
# wrapper, and its object folder is apart from the product library's.
$(COSIM)/schwa_cal_scrambled.so: bench/schwa_cal_scrambled.v rtl/schwa_cal.sv rtl/schwa_cal_cosim.v
	@mkdir -p $(COSIM)
	cd $(COSIM) && rm -rf schwa_cal_scrambled_obj_dir schwa_cal_scrambled.so && \
	  ngspice vlnggen -- -Wall --x-initial 0 $(abspath bench/schwa_cal_scrambled.v) $(abspath rtl/schwa_cal.sv) $(abspath rtl/schwa_cal_cosim.v) > vlnggen_scrambled.log 2>&1 \
	  || { cat vlnggen_scrambled.log; exit 1; }
	test -f $@ || { cat $(COSIM)/vlnggen_scrambled.log; exit 1; }

# The whole circuit's sign-off holds the most simulation and the macro's the
# longest single run, so both start as soon as the build is done. The unit
# tests, the kit-rule scripts on the drawn cells and the macro, and the drawn
# cells' own sign-offs run beside them in turn. Every step runs, the logs of
# the steps beside the whole circuit's follow it, and any failure fails.
test: setup
	$(MAKE) --no-print-directory -j 4 all macro macro-netlist
	@signoff run signoff/schwa_pga.toml > $(BUILD)/test_macro.log 2>&1 & macro=$$!; \
	{ status=0; \
	  python3 -m pytest -q tests || status=1; \
	  $(MAKE) --no-print-directory rules || status=1; \
	  for config in schwa_core schwa_ladder schwa_bias schwa_comparator; do \
	    echo "signoff run signoff/$$config.toml"; \
	    signoff run signoff/$$config.toml || status=1; \
	  done; \
	  exit $$status; } > $(BUILD)/test_cells.log 2>&1 & cells=$$!; \
	status=0; \
	echo "signoff run signoff/schwa.toml"; \
	signoff run signoff/schwa.toml || status=1; \
	wait $$cells || status=1; \
	echo; echo "unit tests, kit-rule scripts and the drawn cells' sign-offs:"; \
	cat $(BUILD)/test_cells.log; \
	wait $$macro || status=1; \
	echo; echo "signoff run signoff/schwa_pga.toml:"; \
	cat $(BUILD)/test_macro.log; \
	exit $$status

signoff: all macro macro-netlist
	signoff run signoff/schwa_core.toml
	signoff run signoff/schwa_ladder.toml
	signoff run signoff/schwa_bias.toml
	signoff run signoff/schwa_comparator.toml
	signoff run signoff/schwa_pga.toml
	signoff run signoff/schwa.toml

# the main job: the whole circuit calibrating at the typical corner
calibration: setup all
	signoff sim signoff/schwa.toml calibration --corner tt

# one bench at one corner while designing: make sim BENCH=loop CORNER=tt
BENCH  ?= calibration
CORNER ?= tt
sim: all
	signoff sim signoff/schwa.toml $(BENCH) --corner $(CORNER)

# own scripts for two of the kit's rules (LU.b and the wide-metal spaces) on
# every drawn cell and the macro; all run, and a missing layout fails
rules:
	@status=0; \
	for gds in $(DRAWN:%=$(BUILD)/layout/%.gds) $(BUILD)/layout/schwa_pga.gds; do \
	  if [ ! -f $$gds ]; then echo "no layout $$gds"; status=1; continue; fi; \
	  echo "$$gds:"; \
	  python3 checks/latchup_tap_reach.py $$gds || status=1; \
	  python3 checks/wide_metal_space.py $$gds || status=1; \
	done; \
	exit $$status

# LAYOUT
# Each drawn cell from its Magic script, which works in its own folder under
# build/layout. Magic carries on past a script error, so the GDS is removed
# first and a missing one fails the target.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN   := schwa_core schwa_ladder schwa_bias schwa_comparator
.PHONY: layout
all: layout
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/procs.tcl
	@mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1
	@test -f $@ || { tail -20 $(BUILD)/layout/$*.log; exit 1; }

# MACRO
# The logic's routed block from the stock flow, its gate-level netlist typed
# out as kit cells, and schwa_pga with every block at transistor level
FLOW_RESULTS := $(BUILD)/flow/run/results/ihp-sg13g2/schwa_cal/base
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.PHONY: logic-block macro-netlist
logic-block: $(FLOW_RESULTS)/6_final.gds
macro-netlist: $(NETLIST)/schwa_pga_macro.spice

$(FLOW_RESULTS)/6_final.gds $(FLOW_RESULTS)/6_final.v &: rtl/schwa_cal.sv flow/run.sh flow/config.mk flow/pins.tcl flow/tracks.tcl flow/schwa_cal.sdc flow/corner.tcl
	sh flow/run.sh

$(NETLIST)/schwa_cal.spice: $(FLOW_RESULTS)/6_final.v flow/spice_netlist.py
	@mkdir -p $(NETLIST)
	python3 flow/spice_netlist.py $< $(STDCELL_SPICE) $@

# The macro's layout and its LEF abstract. The script prints the macro's box
# and its ratio to the cells' boxes.
.PHONY: macro
macro: $(BUILD)/layout/schwa_pga.gds

$(BUILD)/layout/schwa_pga.gds $(BUILD)/layout/schwa_pga.lef &: layout/schwa_pga.tcl layout/procs.tcl \
  $(DRAWN:%=$(BUILD)/layout/%.gds) $(FLOW_RESULTS)/6_final.gds
	@mkdir -p $(BUILD)/layout
	rm -f $(BUILD)/layout/schwa_pga.gds $(BUILD)/layout/schwa_pga.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/schwa_pga.tcl < /dev/null > $(BUILD)/layout/schwa_pga.log 2>&1
	@test -f $(BUILD)/layout/schwa_pga.gds -a -f $(BUILD)/layout/schwa_pga.lef || { tail -20 $(BUILD)/layout/schwa_pga.log; exit 1; }
	@grep '^schwa_pga:' $(BUILD)/layout/schwa_pga.log

$(NETLIST)/schwa_pga_macro.spice: $(LEAF_NETLISTS) $(NETLIST)/schwa_core.spice $(NETLIST)/schwa_cal.spice circuit/schwa_digital_routed.spice circuit/schwa_pga.spice
	cat $(NETLIST)/schwa_core.spice $(NETLIST)/schwa_bias.spice $(NETLIST)/schwa_ladder.spice \
	  $(NETLIST)/schwa_comparator.spice $(NETLIST)/schwa_cal.spice circuit/schwa_digital_routed.spice \
	  circuit/schwa_pga.spice > $@

# LONG RECORDS
# Outside CI: 1000 model draws of the offset before and after trim at tt and
# slow_cold, against the 20 seeds of the last whole sign-off run in this tree
SPEC ?= $(BUILD)/signoff/schwa/spec
RUN  ?= the last whole signoff run in this tree
.PHONY: offset-record
offset-record:
	python3 model/offset_record.py --spec $(SPEC) --out doc --run '$(RUN)'

clean:
	rm -rf $(BUILD)
