# SPICE NETLISTS FROM THE XSCHEM SCHEMATICS
NETLIST_SOURCE := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
NETLIST_DIR ?= build/netlists
NETLIST_CELLS := bitcell6t tapstrap
NETLISTS := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice) $(NETLIST_CELLS:%=$(NETLIST_DIR)/lvs/%.cdl)
XSCHEM ?= xschem

.PHONY: netlists
netlists: $(NETLISTS)

# $(1) is more Tcl for xschem.
# Undo is kept in memory because xschem runs started together fail at random
# with the default undo on disk. The .sym file sets the order of the .subckt
# ports. xschem exits with 0 even when a symbol is missing, so the output is
# checked before it replaces the target.
define xschem_netlist
	@test -d '$(PDK_ROOT)/ihp-sg13g2' || { echo "$@: PDK_ROOT does not hold ihp-sg13g2" >&2; exit 1; }
	@rm -f $@ $@.tmp
	@mkdir -p $(@D) $(HOME)/.xschem
	PDK=ihp-sg13g2 PDK_ROOT='$(PDK_ROOT)' $(XSCHEM) -n -s -q -x \
	  --rcfile $(NETLIST_SOURCE)/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1$(1)' \
	  -o $(@D) -N $(@F).tmp $< || { rm -f $@.tmp; exit 1; }
	@if ! grep -q '^\.subckt $* ' $@.tmp || ! grep -q '^\.ends' $@.tmp \
	    || grep -q 'IS MISSING' $@.tmp; then \
	  echo "$@: xschem wrote no complete .subckt $*" >&2; rm -f $@.tmp; exit 1; \
	fi
	@mv $@.tmp $@
endef

$(NETLIST_DIR)/%.spice: $(NETLIST_SOURCE)/%.sch $(NETLIST_SOURCE)/%.sym $(NETLIST_SOURCE)/xschemrc
	$(call xschem_netlist,)

# The kit's KLayout LVS deck reads MOS devices as M lines, which xschem writes in LVS mode.
$(NETLIST_DIR)/lvs/%.cdl: $(NETLIST_SOURCE)/%.sch $(NETLIST_SOURCE)/%.sym $(NETLIST_SOURCE)/xschemrc
	$(call xschem_netlist,; set lvs_netlist 1)
