# ============================================================================
# Makefile  Build, sign-off and study of the acf library
# ============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS   := acf_sedff_recirc_1 acf_sedff_gated_1
CORNERS := tt_025C_1v80 ss_100C_1v60
CONFIG  := signoff/acf.toml
PENDING := signoff/pending

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

# acf_sedff_recirc_1 lies in cells/sedff_recirc/
family = $(patsubst %_$(lastword $(subst _, ,$(1))),%,$(patsubst acf_%,%,$(1)))

GDS       := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEF       := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
SPICE     := $(foreach cell,$(CELLS),build/magic/$(cell).spice)
EXTRACTED := $(foreach cell,$(CELLS),build/extracted/$(cell).spice)
LIBERTY   := $(foreach corner,$(CORNERS),build/lib/acf__$(corner).lib)
VERILOG   := $(foreach cell,$(CELLS),build/verilog/$(cell).v)
CHAR      := $(wildcard char/*.tcl)

.SECONDEXPANSION:

.PHONY: all views extract lib verilog block signoff study refresh test

all: views extract lib verilog block signoff study

# ----------------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------------

# magic/views.tcl takes its cell from the environment:
#   ACF_CELL=CELL ACF_MAG=cells/FAMILY/CELL.mag [ACF_BUILD=build] \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic/views.tcl
# The magicrc quits with status 0 when the technology does not load, so the
# outputs are removed first and checked after Magic returns.

views: $(GDS) $(LEF) $(SPICE)

define views_rule
build/gds/$(1).gds build/lef/$(1).lef build/magic/$(1).spice &: cells/$(call family,$(1))/$(1).mag magic/views.tcl $(MAGICRC)
	@mkdir -p build/log
	@rm -f build/gds/$(1).gds build/lef/$(1).lef build/magic/$(1).spice
	ACF_CELL=$(1) ACF_MAG=$$< $(MAGIC) magic/views.tcl </dev/null >build/log/views_$(1).log
	@for view in build/gds/$(1).gds build/lef/$(1).lef build/magic/$(1).spice; do \
	    test -s $$$$view || { echo "views: $$$$view was not written (see build/log/views_$(1).log)" >&2; exit 1; }; \
	done
endef

$(foreach cell,$(CELLS),$(eval $(call views_rule,$(cell))))

# ----------------------------------------------------------------------------
# Sign-off netlists
# ----------------------------------------------------------------------------

extract: $(EXTRACTED)

define extract_rule
build/extracted/$(1).spice: cells/$(call family,$(1))/$(1).mag cells/$(call family,$(1))/$(1).cdl $(CONFIG)
	@mkdir -p build/log
	@rm -f $$@
	signoff extract $(CONFIG) $(1) >build/log/extract_$(1).log 2>&1 \
	    || { cat build/log/extract_$(1).log >&2; exit 1; }
	@test -s $$@ || { echo "extract: $$@ was not written" >&2; exit 1; }
endef

$(foreach cell,$(CELLS),$(eval $(call extract_rule,$(cell))))

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------

# One job is one cell at one corner, in one ngspice process on one core.
lib: $(LIBERTY)

# job_rule CELL CORNER FOLDER writes FOLDER/CORNER/CELL/cell.lib
define job_rule
$(3)/$(2)/$(1)/cell.lib: build/extracted/$(1).spice build/lef/$(1).lef $(CHAR)
	@mkdir -p build/log
	@rm -f $$@
	tclsh char/characterise.tcl $(1) $(2) build/extracted/$(1).spice build/lef/$(1).lef $(3)/$(2)/$(1) \
	    >build/log/$(notdir $(3))_$(2)_$(1).log 2>&1 || { tail -n 5 build/log/$(notdir $(3))_$(2)_$(1).log >&2; exit 1; }
	@cat $(3)/$(2)/$(1)/job.txt
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call job_rule,$(cell),$(corner),build/char))))

build/lib/acf__%.lib: $$(foreach cell,$$(CELLS),build/char/%/$$(cell)/cell.lib) char/library.tcl char/liberty.tcl
	tclsh char/library.tcl $* $@ $(foreach cell,$(CELLS),build/char/$*/$(cell)/cell.lib)

# The characteriser of OLD_CHAR (a commit) and this one, run side by side on
# the same jobs at the same time. Each job prints its transients and CPU
# time, and libdiff the largest change of every Liberty value between the
# two. This is a measurement for the design review, not part of make test.
OLD_CHAR  ?= bc309bf
SIDE      := build/sidebyside
SIDE_JOBS := acf_sedff_gated_1:ss_100C_1v60 acf_sedff_recirc_1:tt_025C_1v80

.PHONY: char-sidebyside

char-sidebyside: $(EXTRACTED) $(LEF)
	rm -rf $(SIDE)
	mkdir -p $(SIDE)/$(OLD_CHAR)
	git archive $(OLD_CHAR) char | tar -x -C $(SIDE)/$(OLD_CHAR)
	@echo "characteriser of $(OLD_CHAR) and of $$(git describe --always --dirty), side by side on $$(nproc) cores"
	@for job in $(SIDE_JOBS); do \
	    cell=$${job%%:*}; corner=$${job##*:}; \
	    for side in old new; do \
	        char=$$([ $$side = old ] && echo $(SIDE)/$(OLD_CHAR)/char || echo char); \
	        tclsh char/jobtime.tcl $$char $$cell $$corner build/extracted/$$cell.spice build/lef/$$cell.lef \
	            $(SIDE)/$$side/$$corner/$$cell >$(SIDE)/$$side.$$cell.$$corner.log 2>&1 & \
	    done; \
	done; \
	status=0; for pid in $$(jobs -p); do wait $$pid || status=1; done; \
	for job in $(SIDE_JOBS); do \
	    cell=$${job%%:*}; corner=$${job##*:}; \
	    for side in old new; do \
	        echo "$$side: $$(tail -n 1 $(SIDE)/$$side.$$cell.$$corner.log)"; \
	        tclsh char/library.tcl $$corner $(SIDE)/$$side.$$cell.$$corner.lib $(SIDE)/$$side/$$corner/$$cell/cell.lib || status=1; \
	    done; \
	    tclsh char/libdiff.tcl $(SIDE)/old.$$cell.$$corner.lib $(SIDE)/new.$$cell.$$corner.lib; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

verilog: $(VERILOG)

build/verilog/%.v: build/lib/acf__tt_025C_1v80.lib char/verilog.tcl char/libread.tcl
	@mkdir -p build/verilog
	tclsh char/verilog.tcl $< $* $@

# ----------------------------------------------------------------------------
# Counter block
# ----------------------------------------------------------------------------

# The flow runs from the committed LEF and tt Liberty, which signoff holds
# equal to the rebuilt ones, and from the GDS just built. It gets its own
# make without this one's flags, so that it runs its steps one at a time.
BLOCK_RUN     := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/counter24/base
BLOCK_FINAL   := $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.v
BLOCK_INPUTS  := block/counter24.v block/config.mk block/constraint.sdc \
                 $(foreach cell,$(CELLS),cells/$(call family,$(cell))/$(cell).lef) lib/acf__tt_025C_1v80.lib $(GDS)
BLOCK_CORES   := 2

block: $(BLOCK_RUN)/macros.txt

$(BLOCK_FINAL) &: $(BLOCK_INPUTS)
	@rm -rf $(BLOCK_RUN)
	@mkdir -p $(BLOCK_RUN) build/log
	@echo "counter24: OpenROAD flow on sky130hd in $(BLOCK_RUN)"
	@started=$$(date +%s); \
	MAKEFLAGS= MAKELEVEL= make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_RUN) ACF_ROOT=$(CURDIR) ACF_GDS="$(abspath $(GDS))" \
	    NUM_CORES=$(BLOCK_CORES) >build/log/block.log 2>&1; \
	status=$$?; \
	echo "counter24: flow wall time $$(( $$(date +%s) - started )) s on $(BLOCK_CORES) cores, exit status $$status"; \
	if [ $$status -ne 0 ]; then tail -n 20 build/log/block.log >&2; exit 1; fi
	@for view in $(BLOCK_FINAL); do \
	    test -s $$view || { echo "counter24: $$view was not written (see build/log/block.log)" >&2; exit 1; }; \
	done

# The acf cells are core cells in rows, so a macro in the block is an error.
$(BLOCK_RUN)/macros.txt: $(BLOCK_RESULTS)/6_final.odb block/macros.tcl
	@rm -f $@
	ACF_ODB=$< openroad -no_init -no_splash -exit block/macros.tcl >$@.log 2>&1 \
	    || { cat $@.log >&2; exit 1; }
	@grep '^macros:' $@.log >$@
	@cat $@

# ----------------------------------------------------------------------------
# Counter testbench
# ----------------------------------------------------------------------------

# counter24-rtl runs the cases on block/counter24.v, counter24-routed on the
# flow's final netlist.
.PHONY: counter24-rtl counter24-routed

counter24-rtl:
	tclsh block/simulate.tcl block/counter24.v tests/cases/counter24 build/sim/rtl

counter24-routed: $(BLOCK_RESULTS)/6_final.v
	tclsh block/simulate.tcl $< tests/cases/counter24 build/sim/routed

# ----------------------------------------------------------------------------
# Clock-gate glitch test
# ----------------------------------------------------------------------------

# The test reads the sign-off netlist as it lies in build/extracted and does
# not remake it, so that the fault gate_latch_inverted can damage that file.
# The latch must settle within the least CLK low width of the Liberty.
GLITCH_NETLIST := build/extracted/acf_sedff_gated_1.spice

.PHONY: glitch $(foreach corner,$(CORNERS),glitch-$(corner))

glitch: $(foreach corner,$(CORNERS),glitch-$(corner))

$(foreach corner,$(CORNERS),glitch-$(corner)):
	tclsh bench/glitch.tcl $(GLITCH_NETLIST) $(patsubst glitch-%,%,$@) build/lib/acf__$(patsubst glitch-%,%,$@).lib \
	    build/glitch/$(patsubst glitch-%,%,$@)

# ----------------------------------------------------------------------------
# Data pin energy
# ----------------------------------------------------------------------------

# Each data pin's rise and fall, in a low phase of CLK and across a falling
# edge, against the Liberty of the corner. Like the glitch test, it reads the
# netlist and Liberty as they lie in build/ and does not remake them, so that
# the fault scd_energy_doubled can damage the Liberty.
PIN_ENERGY := $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),pin-energy-$(cell)-$(corner)))

.PHONY: pin-energy $(PIN_ENERGY)

pin-energy: $(PIN_ENERGY)

define pin_energy_rule
pin-energy-$(1)-$(2):
	tclsh bench/pin_energy.tcl build/extracted/$(1).spice $(1) $(2) build/lib/acf__$(2).lib build/pin_energy/$(2)/$(1)
endef

$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call pin_energy_rule,$(cell),$(corner)))))

# ----------------------------------------------------------------------------
# Liberty probes
# ----------------------------------------------------------------------------

# Each case of tests/cases/probe runs its cell just past a limit of the
# Liberty of the corner, in states that the characteriser once missed.
PROBE_CASES := $(wildcard tests/cases/probe/*.txt)

.PHONY: probe $(foreach corner,$(CORNERS),probe-$(corner))

probe: $(foreach corner,$(CORNERS),probe-$(corner))

$(foreach corner,$(CORNERS),probe-$(corner)):
	tclsh bench/probe.tcl build/extracted $(patsubst probe-%,%,$@) build/lib/acf__$(patsubst probe-%,%,$@).lib \
	    build/probe/$(patsubst probe-%,%,$@) $(PROBE_CASES)

# ----------------------------------------------------------------------------
# Energy bench
# ----------------------------------------------------------------------------

# signoff runs bench/energy.sp at every corner in its spec check. These
# targets read what `make signoff` left: the bench's wall time at each corner
# (its deck is written just before ngspice starts, and its log last written
# as ngspice ends), and the cross-check of its figures against the Liberty.
SIGNOFF_SPEC := build/signoff/acf/spec

.PHONY: bench-time energy-check

bench-time:
	@for corner in $(CORNERS); do \
	    run=$(SIGNOFF_SPEC)/energy/$$corner; \
	    test -s $$run/run.sp -a -s $$run/run.log || { echo "bench-time: no energy run in $$run" >&2; exit 1; }; \
	    echo "energy bench $$corner: $$(( $$(stat -c %Y $$run/run.log) - $$(stat -c %Y $$run/run.sp) )) s on one core"; \
	done

energy-check:
	@status=0; for cell in $(CELLS); do \
	    echo "tclsh bench/energy_check.tcl $(SIGNOFF_SPEC)/values.csv $$cell $(LIBERTY)"; \
	    tclsh bench/energy_check.tcl $(SIGNOFF_SPEC)/values.csv $$cell $(LIBERTY) || status=1; \
	done; exit $$status
	tclsh tests/run.tcl -suite tests/after_signoff

# The comparison with the kit's flip-flops, as tables for doc/study.rst and
# a chart that doc/study.svg is copied from. The kit's timing, leakage and
# area come from its own Liberty.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%.lib

.PHONY: compare

compare:
	@mkdir -p build/compare
	tclsh bench/compare.tcl -caption "make compare on $$(git describe --always --dirty 2>/dev/null || echo 'no git commit')" \
	    $(SIGNOFF_SPEC)/values.csv build/compare/study.svg \
	    $(foreach corner,$(CORNERS),$(corner)=build/lib/acf__$(corner).lib,$(subst %,$(corner),$(KIT_LIB)))

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------

study:
	@echo "make $@: this part of the build is not written yet" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# The verdict is printed again after the pending list so that it stays the
# last line on the console.
signoff: views lib verilog block
	@mkdir -p build/log
	@echo "signoff run $(CONFIG)"; \
	signoff run $(CONFIG) 2>&1 | tee build/log/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	echo; \
	if [ -s $(PENDING) ]; then echo "Open items ($(PENDING)):"; cat $(PENDING); \
	else echo "Open items: none ($(PENDING) is empty or absent)"; fi; \
	echo; \
	tail -n 1 build/log/signoff.log; \
	exit $$status

# ----------------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------------

# The picture of the routed block in doc/counter24.rst is drawn again here.
refresh: $(LEF) $(LIBERTY) $(VERILOG) $(BLOCK_RESULTS)/6_final.gds
	@mkdir -p lib
	set -e; $(foreach cell,$(CELLS),cp build/lef/$(cell).lef cells/$(call family,$(cell))/$(cell).lef;)
	set -e; $(foreach cell,$(CELLS),cp build/verilog/$(cell).v cells/$(call family,$(cell))/$(cell).v;)
	set -e; $(foreach corner,$(CORNERS),cp build/lib/acf__$(corner).lib lib/acf__$(corner).lib;)
	$(PYTHON_EXE) block/picture.py $(BLOCK_RESULTS)/6_final.gds $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp doc/counter24.png

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

# One test runs a sample of a characterisation job twice on the extracted
# netlist and another reads the routed block, so those come first.
test: lib verilog block
	@started=$$(date +%s); tclsh tests/run.tcl; status=$$?; \
	echo "unit tests: $$(( $$(date +%s) - started )) s"; exit $$status
	$(MAKE) glitch
	$(MAKE) pin-energy
	$(MAKE) probe
	$(MAKE) counter24-rtl
	$(MAKE) counter24-routed
	$(MAKE) signoff
	$(MAKE) bench-time
	$(MAKE) energy-check
	$(MAKE) compare
