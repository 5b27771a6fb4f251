PYTHON ?= python3
JOBS ?= 2

# CI sets TIMED to a wrapper that prints each step's wall and CPU time
TIMED ?=
timed = $(if $(TIMED),$(TIMED) '$(1)')
XSCHEMRC = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS = tcam_cell dummy_cell replica_cell replica_load ml_sense sl_driver control
PRIMITIVE_TESTS = via_stack_test nfet4_test pfet4_test shielded_wire_test differential_route_test
LEAF_CELLS = tcam_cell dummy_cell replica_cell replica_load ml_sense sl_driver control
TILED = tcam_slice
LAYOUTS = $(PRIMITIVE_TESTS) $(LEAF_CELLS) $(TILED)
ARRAYS = tcam16x16 tcam_slice
NETLISTS = $(SCHEMATICS:%=build/netlist/%.spice) $(ARRAYS:%=build/netlist/%.spice)
SEARCH_DECKS = search.sp search_periphery.sp search_timing.sp
POWERUP_DECKS = powerup_key.sp powerup_mask.sp
BENCHES = $(SEARCH_DECKS:%=build/benches/%) build/benches/margin.sp $(POWERUP_DECKS:%=build/benches/%)
GDS = $(LAYOUTS:%=build/gds/%.gds)
GENERATORS = $(wildcard hadal_tiles/*.py hadal_tiles/cells/*.py)

.PHONY: all netlists layouts benches test unit signoff pending lock clean

all: netlists layouts benches

netlists: $(NETLISTS)

benches: $(BENCHES)

layouts: $(GDS)

# xschem exits without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o build/netlist -N $*.spice $<
	test -s $@

# The arrays' schematics and the benches are typed out by scripts, whose
# committed outputs sign-off compares with these.
$(ARRAYS:%=build/netlist/%.spice) &: xschem/array_netlist.py
	mkdir -p build/netlist
	$(PYTHON) xschem/array_netlist.py build/netlist

$(SEARCH_DECKS:%=build/benches/%) &: benches/search_bench.py
	mkdir -p build/benches
	$(PYTHON) benches/search_bench.py build/benches

build/benches/margin.sp: benches/margin_bench.py hadal_tiles/stimulus.py
	mkdir -p build/benches
	$(PYTHON) benches/margin_bench.py build/benches

$(POWERUP_DECKS:%=build/benches/%) &: benches/powerup_bench.py hadal_tiles/stimulus.py
	mkdir -p build/benches
	$(PYTHON) benches/powerup_bench.py build/benches

build/gds/%.gds: $(GENERATORS)
	$(PYTHON) -m hadal_tiles.build build/gds $*

$(LEAF_CELLS:%=build/gds/%.gds): build/gds/%.gds: build/netlist/%.spice
$(TILED:%=build/gds/%.gds): $(SCHEMATICS:%=build/netlist/%.spice)

# CI's search deck takes only control, the replica load and the sense stage from
# their extraction, since a corner with the searchline drivers or the array's
# cells extracted costs more CPU time than CI has (Layout of the search path,
# section Simulation cost). make signoff runs sign-off's own deck, with every
# laid-out leaf cell extracted.
CI_SEARCH_DECK = search_timing.sp
CI_EXTRACTED = ml_sense control replica_load

test:
	$(call timed,build) $(MAKE) --no-print-directory all
	$(call timed,unit tests) $(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory signoff-primitives
	$(MAKE) --no-print-directory signoff-tcam16x16 SEARCH_DECK=$(CI_SEARCH_DECK) EXTRACTED='$(CI_EXTRACTED)'
	$(MAKE) --no-print-directory pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: signoff-primitives signoff-tcam16x16

signoff-%: all
	$(call timed,signoff $*) signoff run -j $(JOBS) signoff/$*.toml

# The search deck and the leaf cells it must take from their extraction, all
# laid-out cells where none are named
SEARCH_DECK ?= search.sp
EXTRACTED ?=

signoff-tcam16x16: all
	$(call timed,signoff tcam16x16) signoff run -j $(JOBS) -D search_deck=$(SEARCH_DECK) signoff/tcam16x16.toml
	$(PYTHON) -m hadal_tiles.definitions signoff/tcam16x16.toml build/signoff/tcam16x16 search $(EXTRACTED)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Copies the locked specification by hand; CI never calls this.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
