# SPICE NETLISTS FROM THE XSCHEM SCHEMATICS
NETLIST_SOURCE := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
NETLIST_DIR ?= build/netlists
NETLIST_CELLS := bitcell6t tapstrap precharge writedriver
NETLISTS := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice) $(NETLIST_CELLS:%=$(NETLIST_DIR)/lvs/%.cdl)
BENCH_DIR ?= build/benches
BENCHES := hold read write drv leak retention march
BENCH_DECKS := $(BENCHES:%=$(BENCH_DIR)/%.sp)
XSCHEM ?= xschem

.PHONY: netlists benches
netlists: $(NETLISTS) $(BENCH_DECKS)
benches: $(BENCH_DECKS)

# $(1) is more Tcl for xschem, $(2) the check of its output.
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
	  --tcl 'set undo_type memory; $(1)' \
	  -o $(@D) -N $(@F).tmp $< || { rm -f $@.tmp; exit 1; }
	@if grep -q 'IS MISSING' $@.tmp || ! { $(2); }; then \
	  echo "$@: xschem wrote an incomplete netlist" >&2; rm -f $@.tmp; exit 1; \
	fi
	@mv $@.tmp $@
endef

cell_complete = grep -q '^\.subckt $* ' $@.tmp && grep -q '^\.ends' $@.tmp
bench_complete = grep -q '^xdut ' $@.tmp && grep -q '^\.endc' $@.tmp && grep -q '^\.end$$' $@.tmp

$(NETLIST_DIR)/%.spice: $(NETLIST_SOURCE)/%.sch $(NETLIST_SOURCE)/%.sym $(NETLIST_SOURCE)/xschemrc
	$(call xschem_netlist,set top_is_subckt 1,$(cell_complete))

# The kit's KLayout LVS deck reads MOS devices as M lines, which xschem writes in LVS mode.
$(NETLIST_DIR)/lvs/%.cdl: $(NETLIST_SOURCE)/%.sch $(NETLIST_SOURCE)/%.sym $(NETLIST_SOURCE)/xschemrc
	$(call xschem_netlist,set top_is_subckt 1; set lvs_netlist 1,$(cell_complete))

# A bench is a whole deck, so its top level is no .subckt.
$(BENCH_DIR)/%.sp: $(NETLIST_SOURCE)/tb_%.sch $(NETLIST_SOURCE)/bitcell6t.sch $(NETLIST_SOURCE)/bitcell6t.sym $(NETLIST_SOURCE)/xschemrc
	$(call xschem_netlist,set top_is_subckt 0,$(bench_complete))

# The retention bench instantiates the array, whose netlist xschem/array16x16.py types out, so the deck holds
# no array; signoff and the tests supply it. The deck includes the nodesets and the state check, which are
# written from the tiler's list of data latches.
RETENTION_LATCHES := $(BENCH_DIR)/retention_latches.txt
RETENTION_BLOCK := $(BENCH_DIR)/retention_nodesets.inc $(BENCH_DIR)/retention_check.inc
$(BENCH_DIR)/retention.sp: $(NETLIST_SOURCE)/tb_retention.sch $(NETLIST_SOURCE)/array16x16.sym $(NETLIST_SOURCE)/xschemrc | $(RETENTION_BLOCK)
	$(call xschem_netlist,set top_is_subckt 0,$(bench_complete))
$(RETENTION_LATCHES): $(GENERATOR) snipcell/measure/retention.py | setup
	$(PYTHON) -m snipcell.measure.retention latches $@
$(RETENTION_BLOCK) &: $(RETENTION_LATCHES) snipcell/measure/retention.py
	$(PYTHON) -m snipcell.measure.retention block $< $(RETENTION_BLOCK)

# The march bench instantiates the array too, and includes its stimulus, saved nets and table, written from the
# same latch list, and the retention bench's nodesets.
MARCH_BLOCK := $(BENCH_DIR)/march_stimulus.inc $(BENCH_DIR)/march_save.inc $(BENCH_DIR)/march_table.inc
$(BENCH_DIR)/march.sp: $(NETLIST_SOURCE)/tb_march.sch $(NETLIST_SOURCE)/array16x16.sym $(NETLIST_SOURCE)/xschemrc | $(MARCH_BLOCK) $(RETENTION_BLOCK)
	$(call xschem_netlist,set top_is_subckt 0,$(bench_complete))
$(MARCH_BLOCK) &: $(RETENTION_LATCHES) snipcell/measure/march.py snipcell/measure/retention.py
	$(PYTHON) -m snipcell.measure.march block $< $(MARCH_BLOCK)
