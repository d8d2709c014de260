PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV ?= .venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff

GENERATOR := $(filter-out snipcell/spice.py snipcell/rules.py snipcell/measure/% snipcell/study/%,$(wildcard snipcell/*.py snipcell/*/*.py)) \
	xschem/bitcell6t.sch xschem/precharge.sch xschem/writedriver.sch
LAYOUTS := build/gds/bitcell6t.gds build/gds/tapstrap.gds build/gds/taprow.gds build/gds/array16x16.gds
ABSTRACTS := build/lef/bitcell6t.lef build/lef/tapstrap.lef build/lef/snipcell_sram.lef build/lef/array16x16.lef

# The project's own runs name their kit, since this machine's PDK names another.
export PDK := ihp-sg13g2

.PHONY: all setup views layouts array-netlist abstracts pex pex-compare extracted signoff rules devices sizing study study-bench spread datasheet crossings test clean

# The main job. The study and the peer are read from their committed documents, not run again.
all: views
	$(call timed,signoff,$(MAKE) --no-print-directory signoff)
	$(call timed,datasheet,$(MAKE) --no-print-directory datasheet)

# SETUP
setup: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	mkdir -p $(HOME)/.xschem
	touch $@

# VIEWS
include xschem/netlists.mk

views: layouts netlists array-netlist pex

layouts: $(LAYOUTS) $(ABSTRACTS)
$(LAYOUTS) $(ABSTRACTS) &: $(GENERATOR) | setup
	$(PYTHON) -m snipcell.cli views --out build

# The array's netlist is typed out from its tiling by a script beside the committed copy.
ARRAY_NETLIST := build/netlists/array16x16.spice
array-netlist: $(ARRAY_NETLIST)
ARRAY_CELLS := build/netlists/bitcell6t.spice build/netlists/precharge.spice build/netlists/writedriver.spice
$(ARRAY_NETLIST): xschem/array16x16.py $(ARRAY_CELLS) $(GENERATOR) | setup
	$(PYTHON) xschem/array16x16.py $(ARRAY_CELLS) $@

# The committed abstracts in lef/ and the array's netlist must equal the built ones; signoff's check rebuilt compares them.
abstracts: layouts $(ARRAY_NETLIST)
	mkdir -p lef
	cp $(ABSTRACTS) lef/
	cp $(ARRAY_NETLIST) xschem/array16x16.spice

# The project's own extraction, which the second sign-off run simulates; a planted fault rebuilds it with the views.
PEX := build/pex/bitcell6t.spice
pex: $(PEX)
$(PEX): build/gds/taprow.gds build/netlists/bitcell6t.spice $(wildcard snipcell/pex/*.py) | setup
	$(PYTHON) -m snipcell.pex.extract bitcell6t --out $@

# The study and the tests simulate the bitcell as signoff extracts it.
EXTRACTED := build/extracted/bitcell6t.spice
extracted: $(EXTRACTED)
$(EXTRACTED): $(LAYOUTS) build/netlists/bitcell6t.spice build/netlists/tapstrap.spice
	$(SIGNOFF) extract signoff/bitcell.toml bitcell6t

# The array's storage nets as signoff names them, which a test looks up from the tiler's list of latches.
ARRAY_EXTRACTED := build/extracted/array16x16.spice
$(ARRAY_EXTRACTED): build/gds/array16x16.gds $(ARRAY_NETLIST)
	$(SIGNOFF) extract signoff/array.toml array16x16

# Capacitance of each net of the own extraction against Magic's, the table in the README.
pex-compare: $(PEX) $(EXTRACTED)
	$(PYTHON) -m snipcell.pex.compare bitcell6t

# STUDIES, outside CI
$(VENV)/.study: pyproject.toml | setup
	$(VENV)/bin/pip install --quiet -e '.[study]'
	touch $@

# One nmos of each length alone, its table in doc/sizing.md.
devices: $(VENV)/.study
	$(PYTHON) -m snipcell.study.devices

# The grids of the sizing study (doc/sizing.md); GRID=pullups runs the third alone.
GRID ?= widths lengths pullups
sizing: views $(VENV)/.study
	$(PYTHON) -m snipcell.study.sizing --grid $(GRID)

# fs is the pick's worst corner in the sizing study (its DRV and lowest write supply).
STUDY_CORNERS ?= tt fs
STUDY_SAMPLES ?= 100
STUDY_SEED ?= 1
study: views $(EXTRACTED) $(VENV)/.study
	$(call timed,sweep,$(PYTHON) -m snipcell.study.sweep --corners $(STUDY_CORNERS) --samples $(STUDY_SAMPLES) --seed $(STUDY_SEED))
	$(PYTHON) -m snipcell.study.report $(foreach corner,$(STUDY_CORNERS),build/study/$(corner)-n$(STUDY_SAMPLES)-seed$(STUDY_SEED))

study-bench: views $(EXTRACTED) | setup
	$(PYTHON) -m snipcell.study.benchmark

# Threshold spread by gate-series sources at nominal tt; the run prints its own benchmark line.
SPREAD_SAMPLES ?= 100
spread: views $(EXTRACTED) $(VENV)/.study
	$(call timed,spread,$(PYTHON) -m snipcell.study.spread --samples $(SPREAD_SAMPLES))
	$(PYTHON) -m snipcell.study.spread_report build/study/spread-tt-n$(SPREAD_SAMPLES)

# Precharge and write-driver times at the five corners on signoff's extraction of the core alone, as drawn
# at commit $(CORE_COMMIT) before the periphery rows; each run writes a dated folder beside it. The core is
# built in a worktree of that commit with this venv and the worktree's package first on the path. -o keeps
# the worktree's make from installing its package into this venv.
CORE_COMMIT := 0fe414b
CORE_EXTRACTED := build/study/periphery/core_extracted.spice
$(CORE_EXTRACTED): | setup
	rm -rf build/core && git worktree prune && git worktree add --detach build/core $(CORE_COMMIT)
	PYTHONPATH=$(CURDIR)/build/core $(MAKE) -C build/core VENV=$(CURDIR)/$(VENV) -o $(CURDIR)/$(VENV)/.installed HOME=$(HOME) views
	cd build/core && $(SIGNOFF) extract signoff/array.toml array16x16
	mkdir -p $(@D) && cp build/core/build/extracted/array16x16.spice $@
	git worktree remove --force build/core

.PHONY: periphery
periphery: $(NETLIST_DIR)/precharge.spice $(NETLIST_DIR)/writedriver.spice $(CORE_EXTRACTED) | setup
	$(call timed,periphery,$(PYTHON) -m snipcell.study.periphery)

# The march at each corner with its time and peak memory, and its least split read again at a 5 ps step.
.PHONY: march-study
march-study: views $(ARRAY_EXTRACTED) | setup
	$(call timed,march study,$(PYTHON) -m snipcell.study.march)

# The kit's bitcell beside ours through the same benches, written to doc/peer.md; its figures gate nothing.
PEER_BENCHES := hold read write drv leak
PEER_RUNS := build/peer/runs
.PHONY: peer
peer: views | setup
	$(PYTHON) -m snipcell.study.peer
	$(call timed,peer,$(SIGNOFF) sim signoff/peer.toml $(PEER_BENCHES) --out $(PEER_RUNS)/peer)
	$(call timed,ours,$(SIGNOFF) sim signoff/peer.toml -D variant=-ours -D benches=build/benches $(PEER_BENCHES) --out $(PEER_RUNS)/ours)
	$(PYTHON) -m snipcell.study.peer_report $(PEER_RUNS)/peer $(PEER_RUNS)/ours

# CHECKS
# The own rule script on every layout. The bare bitcell has no tie of its own (finding R1), so its LU.b
# must come out missed, which is exit 1; in its row between tap cells it is met.
RULES := $(PYTHON) -m snipcell.rules check
rules: views $(ARRAY_EXTRACTED)
	$(PYTHON) rules/tap_lvs.py
	$(RULES) build/gds/array16x16.gds --netlist $(ARRAY_EXTRACTED)
	$(RULES) build/gds/taprow.gds
	$(RULES) build/gds/bitcell6t.gds --only wide_metal
	$(RULES) build/gds/bitcell6t.gds --only lu_b; test $$? -eq 1

# The two runs go at once, each report printed whole. The bitcell's run keeps to the three cores that the array's
# five marches leave on eight. Its second run, on the own extraction, is make signoff-own; make test runs all three.
OWN := -D variant=-own -D extracted=$(PEX)
.PHONY: signoff-bitcell signoff-own signoff-array
signoff: views
	$(MAKE) --no-print-directory -j2 -O signoff-bitcell signoff-array
signoff-bitcell: views
	$(call timed,signoff bitcell,nice $(SIGNOFF) run -j 3 signoff/bitcell.toml)
signoff-own: views
	$(call timed,signoff bitcell on the own extraction,$(SIGNOFF) run signoff/bitcell.toml $(OWN))
signoff-array: views
	$(call timed,signoff array,$(SIGNOFF) run signoff/array.toml)

# DOCUMENTS
# The datasheet reads the sign-off runs under build/signoff, so make signoff comes first.
# make test writes it under build/ instead, to check the generators on the runs it has just made.
DATASHEET_OUT ?= doc
PICTURES := --bitcell build/signoff/bitcell --study doc/study_tt.csv doc/study_fs.csv --gds build/gds
datasheet: views | setup
	mkdir -p $(DATASHEET_OUT)
	$(PYTHON) -m snipcell.study.pictures $(PICTURES) --out $(DATASHEET_OUT)
	$(PYTHON) -m snipcell.study.datasheet --out $(DATASHEET_OUT)/datasheet.md

# Outside CI: the shortest benches at the crossings of process, temperature and supply, into doc/crossings.md.
# They compare with the sign-off runs at 27 C, so make signoff comes first.
crossings: views $(EXTRACTED) $(ARRAY_EXTRACTED) | setup
	$(call timed,crossings,$(PYTHON) -m snipcell.study.crossings --run)

# Each step prints its time. signoff exits 0 on PASS and OPEN, 1 on FAIL, 2 on ERROR.
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	  echo "time: $(1) $$(( $$(date +%s) - start )) s"; exit $$status
endef

test: setup views $(EXTRACTED) $(ARRAY_EXTRACTED)
	$(call timed,pytest,$(PYTHON) -m pytest -q -n auto)
	$(MAKE) --no-print-directory pex-compare
	$(call timed,rules,$(MAKE) --no-print-directory rules)
	$(call timed,signoff bitcell,$(SIGNOFF) run signoff/bitcell.toml)
	$(call timed,signoff bitcell on the own extraction,$(SIGNOFF) run signoff/bitcell.toml $(OWN))
	$(call timed,signoff array,$(SIGNOFF) run signoff/array.toml)
	$(call timed,datasheet,$(MAKE) --no-print-directory datasheet DATASHEET_OUT=build/datasheet)
	@echo "signoff/pending:"
	@grep -v '^#' signoff/pending | grep . || true

clean:
	rm -rf build
