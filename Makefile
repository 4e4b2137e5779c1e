# ----------------------------------------------------------------------------
# Makefile  netlist, main simulation and tests of citron-rail
# ----------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := bias_mirrors error_amp lte_buffer pass_device divider soft_start source_follower ceiling_clamp enable current_limit
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CROSSINGS        := ss_cold_high_vin ff_hot_low_vin ss_cold_low_rc ss_hot_low_rc \
                    ff_cold_high_rc ff_hot_high_rc
CROSSING_BENCHES := error_amp bias_mirrors lte_loop zout dc startup

.PHONY: netlist layout sim test crossings application cap-range clean

# ----------------------------------------------------------------------------
# tools and PDK
# ----------------------------------------------------------------------------
# Checked when the Makefile is read, so a missing tool stops the run before
# anything is built. clean needs none of them.
TOOLS := signoff ngspice xschem magic netgen klayout $(PYTHON)

ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),layout)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export it as the folder that holds sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/.),)
$(error PDK_ROOT is $(PDK_ROOT), which is not a folder holding sky130A)
endif
MISSING := $(strip $(foreach tool,$(TOOLS),$(if $(shell command -v $(tool)),,$(tool))))
ifneq ($(MISSING),)
$(error not on PATH: $(MISSING))
endif
endif

# what every simulating target needs: the netlist and the drawn blocks
BUILT := netlist layout

# drawn blocks: GDS from their Magic scripts
DRAWN    := bias_mirrors error_amp lte_buffer
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/gds/%.gds)

# Magic reads the script from its command line and stdin from /dev/null, so an
# error in the script ends the run, and the GDS must be new to count.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1
	test -s $@

# layout pictures for the documents, committed
PYTHON_EXE ?= python3
.PHONY: layout-png
layout-png: layout
	for cell in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/layout_png.py build/gds/$$cell.gds doc/layout_$$cell.png || exit 1; \
	done

# capacitance-only extraction of a built GDS into build/pex, outside CI
build/pex/%.spice: build/gds/%.gds layout/extract_c.tcl
	mkdir -p build/pex
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_c.tcl < /dev/null > build/pex/$*.log 2>&1
	test -s $@

# kept for the DRC count that follows its extraction
.SECONDARY: build/gds/pass_segment.gds build/gds/mim_unit.gds build/gds/mim_plates.gds

# gate fringe of one pass segment, per um of width
.PHONY: pass-fringe
pass-fringe:
	rm -f build/gds/pass_segment.gds build/pex/pass_segment.spice
	$(MAKE) --no-print-directory build/pex/pass_segment.spice
	@CELL=pass_segment magic -dnull -noconsole -rcfile $(MAGICRC) layout/drc_count.tcl < /dev/null \
	  | grep 'Magic DRC errors$$'
	$(PYTHON) scripts/gen_pass_device.py --fringe build/pex/pass_segment.spice

# plate-to-plate capacitance of a lone MIM unit and of its plates alone
.PHONY: mim-unit
mim-unit:
	rm -f build/gds/mim_unit.gds build/gds/mim_plates.gds
	$(MAKE) --no-print-directory build/pex/mim_unit.spice build/pex/mim_plates.spice
	grep -H '^C.* c[01] c[01] ' build/pex/mim_unit.spice build/pex/mim_plates.spice

# extracted netlists of error_amp and lte_buffer without the MIM plate-to-plate
# capacitance, for design runs with -D plain_CELL=build/extracted_plain/CELL.spice
.PHONY: plain-mim
plain-mim: layout
	signoff extract signoff/citron_rail.toml error_amp lte_buffer
	for cell in error_amp lte_buffer; do \
	  $(PYTHON) scripts/plain_mim.py build/extracted/$$cell.spice build/extracted_plain/$$cell.spice || exit 1; \
	done

# top level from xschem, leaf cells appended
netlist: build/citron_ldo.spice

build/citron_ldo.spice: xschem/citron_ldo.sch $(wildcard xschem/*.sym) $(CELLS:%=cells/%.spice)
	mkdir -p build $(HOME)/.xschem
	rm -f build/citron_ldo.top.spice
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize xschem]' \
	  -o build --netlist_filename citron_ldo.top.spice xschem/citron_ldo.sch
	grep -q '^\.subckt citron_ldo vin vout vsense vref ibias en vss' build/citron_ldo.top.spice
	cat build/citron_ldo.top.spice $(CELLS:%=cells/%.spice) > $@

# typical performance curves for the datasheet, committed
.PHONY: plots
plots: $(BUILT)
	$(PYTHON) scripts/plots.py

# load step at typical
# The load-step rows also run at ESR 10 mOhm, so without --at the transient
# would run once for each ESR value.
sim: $(BUILT)
	signoff sim signoff/citron_rail.toml load_step --corner tt --at esr=0

# output sigma of each mismatch group at tt
.PHONY: mismatch
mismatch: $(BUILT)
	signoff extract signoff/citron_rail.toml $(DRAWN)
	$(PYTHON) scripts/mismatch_groups.py --normal --extracted build/extracted --doc doc/mismatch.rst -j 4

# unit tests, then the whole sign-off of every configuration
# signoff splits its cores evenly among the planted faults, and each fault runs
# its corners one after another on its share. With three faults on eight cores
# the longest (the load step at every corner) then holds the run for minutes
# while cores stand idle, so the run is given twice the machine's cores.
SIGNOFF_CORES ?= $(shell echo $$(( 2 * $$(nproc) )))

test: $(BUILT)
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  signoff run -j $(SIGNOFF_CORES) $$config 2>&1 | tee build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "$$config: $$verdict"; exit 1 ;; \
	  esac; \
	done
	@echo "pending:"
	@cat signoff/pending

# block benches at the crossings of the ranges, outside CI
# Each run keeps its exit status, so one that fails is recorded and the rest
# still run. Two runs at a time keep to the share of the machine.
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%.$(corner).rc))

crossings: $(BUILT)
	$(MAKE) -j2 --no-print-directory $(CROSSING_RUNS)
	$(PYTHON) scripts/crossings_table.py build/crossings doc/crossings.rst

build/crossings/%.rc: build/citron_ldo.spice $(DRAWN:%=build/gds/%.gds) benches/crossings.toml \
                    benches/supply.spice benches/capacitor.spice $(CROSSING_BENCHES:%=benches/%.sp)
	@mkdir -p build/crossings
	@bench=$(firstword $(subst ., ,$*)); corner=$(lastword $(subst ., ,$*)); \
	case $$bench in lte_loop) at="--at iload=0" ;; *) at="" ;; esac; \
	echo "signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 $$at"; \
	signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 $$at \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	echo $$? > $@

# ----------------------------------------------------------------------------
# application limits, outside CI
# ----------------------------------------------------------------------------
# Every run is one signoff sim on two cores, one after the other, and keeps
# its log and exit status, so a failed run is recorded and the rest still run.
# The sweeps sit in variables because call splits its arguments at commas.
# vdd is given wherever a row of the bench lists both supplies, so that each
# corner runs on its own VIN alone.
ALL_CORNERS     := tt,ss_cold,ss_hot,ff_cold,ff_hot
BOTH_LOADS      := --at iload=0,0.05
STARTUP_CASES   := --at startup_load=24,1200 --at source_delay=0,60e-6
STARTUP_EN_LATE := --at startup_load=24,1200 --at source_delay=60e-6 --at en_follows=1
IBIAS_RANGE     := --at ibias_current=1.6e-6,2e-6,2.4e-6
REFERENCE_RANGE := --at vref_resistance=1e3,1e4,1e5
TEMPERATURES    := --at temp=-40,85

define signoff_run
	@echo "signoff sim signoff/citron_rail.toml $(3) --samples 0 -j 2 --out $(1)/$(2)"
	@signoff sim signoff/citron_rail.toml $(3) --samples 0 -j 2 --out $(1)/$(2) \
	  > $(1)/$(2).log 2>&1; echo $$? > $(1)/$(2).rc
endef

application: $(BUILT)
	rm -rf build/application
	mkdir -p build/application
	$(call signoff_run,build/application,dropout,dropout --corner $(ALL_CORNERS) --at iload=0.05)
	$(call signoff_run,build/application,line_transient,line_transient --corner $(ALL_CORNERS) $(BOTH_LOADS))
	$(call signoff_run,build/application,startup_app,startup_app --corner $(ALL_CORNERS) $(STARTUP_CASES))
	$(call signoff_run,build/application,startup_en_late,startup_app --corner $(ALL_CORNERS) $(STARTUP_EN_LATE))
	$(call signoff_run,build/application,enable_input,enable_input --corner $(ALL_CORNERS))
	$(call signoff_run,build/application,ibias_dc,dc --corner tt $(IBIAS_RANGE))
	$(call signoff_run,build/application,ibias_load_step,load_step --corner tt --at esr=0 $(IBIAS_RANGE))
	$(call signoff_run,build/application,ibias_loop,loop --corner tt --at iload=0.05 --at esr=0 --at vdd=1.8 $(IBIAS_RANGE))
	$(call signoff_run,build/application,ibias_psr,psr --corner tt --at iload=0.05 $(IBIAS_RANGE))
	$(call signoff_run,build/application,ibias_iq,iq --corner tt $(BOTH_LOADS) $(IBIAS_RANGE))
	$(call signoff_run,build/application,reference_dc,dc --corner tt $(REFERENCE_RANGE))
	$(call signoff_run,build/application,reference_startup,startup_app --corner tt --at startup_load=1200 $(REFERENCE_RANGE))
	$(call signoff_run,build/application,iq_corners,iq --corner $(ALL_CORNERS) $(BOTH_LOADS))
	$(call signoff_run,build/application,iq_temperature,iq --corner tt $(TEMPERATURES) $(BOTH_LOADS))
	$(call signoff_run,build/application,clamp_tt,clamp --corner tt --at loads=1 --at vdd=1.8)
	$(call signoff_run,build/application,clamp_ss_cold,clamp --corner ss_cold --at loads=1 --at vdd=1.62)
	$(call signoff_run,build/application,clamp_ss_hot,clamp --corner ss_hot --at loads=1 --at vdd=1.62)
	$(call signoff_run,build/application,clamp_ff_cold,clamp --corner ff_cold --at loads=1 --at vdd=1.98)
	$(call signoff_run,build/application,clamp_ff_hot,clamp --corner ff_hot --at loads=1 --at vdd=1.98)
	$(call signoff_run,build/application,clamp_temperature,clamp --corner tt --at loads=1 --at vdd=1.8 $(TEMPERATURES))
	$(PYTHON) scripts/application_tables.py application build/application

# loop over the output capacitor's range at the two ends of the loop's speed
CAP_RANGE := --at iload=0,0.001,0.05 --at cout=0.47e-6,1e-6,2.2e-6,4.7e-6 \
             --at esr=0,0.05,0.1,0.2 --at esl=0.5e-9,1e-9,3e-9

cap-range: $(BUILT)
	rm -rf build/cap_range
	mkdir -p build/cap_range
	$(call signoff_run,build/cap_range,loop_ff_cold,loop --corner ff_cold --at vdd=1.98 $(CAP_RANGE))
	$(call signoff_run,build/cap_range,loop_ss_hot,loop --corner ss_hot --at vdd=1.62 $(CAP_RANGE))
	$(PYTHON) scripts/application_tables.py cap-range build/cap_range

clean:
	rm -rf build .pytest_cache
