# ============================================================================
# Makefile  Build, sign-off and study of the acf library
# ============================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

CELLS   := acf_sedff_recirc_1
CONFIG  := signoff/acf.toml
PENDING := signoff/pending

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

# acf_sedff_recirc_1 lies in cells/sedff_recirc/
family = $(patsubst %_$(lastword $(subst _, ,$(1))),%,$(patsubst acf_%,%,$(1)))

GDS   := $(foreach cell,$(CELLS),build/gds/$(cell).gds)
LEF   := $(foreach cell,$(CELLS),build/lef/$(cell).lef)
SPICE := $(foreach cell,$(CELLS),build/magic/$(cell).spice)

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

extract:
	signoff extract $(CONFIG)

# ----------------------------------------------------------------------------
# Parts not built yet
# ----------------------------------------------------------------------------

lib verilog block study:
	@echo "make $@: this part of the build is not written yet" >&2
	@exit 1

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# The verdict is printed again after the pending list so that it stays the
# last line on the console.
signoff: views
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

refresh: $(LEF)
	set -e; $(foreach cell,$(CELLS),cp build/lef/$(cell).lef cells/$(call family,$(cell))/$(cell).lef;)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test:
	tclsh tests/run.tcl
	$(MAKE) signoff
