CARGO ?= cargo
ENVAT := target/release/envat
SIGNOFF ?= signoff

.PHONY: all cells lib wire lib-figures hop-figures blocks views studies test cargo-test mag-signoff clean

all: cells lib wire blocks

$(ENVAT): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml Cargo.lock
	$(CARGO) build --release --locked -p envat

ARRAYS := tests/cases/stack_lvt_x8.toml
LIB_ARRAYS := $(foreach array,$(ARRAYS),--array $(array))

# layout only: GDS, .mag and LEF of every leaf cell into build/, cell by cell, then the DRC-case arrays
cells: $(ENVAT)
	$(ENVAT) cells --library library/cells.toml --out build
	for array in $(ARRAYS); do $(ENVAT) array $$array --library library/cells.toml --out build || exit 1; done

KIT_CELLS := sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__inv_16

# extraction, then Liberty at every corner and Verilog models into build/. A cell that fails keeps no
# Verilog and its corner no Liberty, the other cells' files are still written, and the target fails at
# the end. No planted fault calls it. The kit inverters are extracted with resistance too, and written
# to build/kit under names of their own for the hop decks.
lib: $(ENVAT)
	@cells="$$($(ENVAT) lib --list $(LIB_ARRAYS))" || exit 2; \
	mkdir -p build/extracted; \
	for cell in $$cells $(KIT_CELLS); do rm -f build/extracted/$$cell.spice; done; \
	$(SIGNOFF) extract signoff/envat.toml $$cells; extracted=$$?; \
	$(SIGNOFF) extract signoff/extract.toml $(KIT_CELLS) -D parasitics=rc; \
	python3 benches/hop/kit_rc.py build/extracted build/kit $(KIT_CELLS); kit=$$?; \
	$(ENVAT) lib $(LIB_ARRAYS) --out build; characterised=$$?; \
	[ $$extracted -eq 0 ] && [ $$kit -eq 0 ] && [ $$characterised -eq 0 ]

# 1 mm of met3 from the kit's technology LEF into build/benches, copied into benches/ by make views
WIRE_LOG := build/benches/wire_rc.log

wire:
	@mkdir -p build/benches
	@WIRE_OUT=build/benches/wire_met3_1mm.sp openroad -no_init -no_splash -exit flow/wire_rc.tcl > $(WIRE_LOG) 2>&1; \
	status=$$?; grep '^wire_rc: ' $(WIRE_LOG); \
	[ $$status -eq 0 ] && tail -n 1 $(WIRE_LOG) | grep -q '^wire_rc: done$$'

# the Liberty figures that signoff does not simulate again, each against a second computation
lib-figures:
	python3 tests/lib/figures.py

# the hop bench's figures of rep_hvt_x8 at tt from the last whole sign-off run, each against a second
# computation: supply energy by hand, leakage of the off devices alone, and delay from the static timer
hop-figures:
	python3 tests/hop/second.py

# OpenROAD block of every row cell beside kit cells, from build/lef, build/gds and the kit
blocks:
	flow/routed/run.sh flow/routed/envat_routed.v build/flow/routed

# committed views are refreshed by hand, never by CI
views:
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/benches/wire_met3_1mm.sp benches/

# studies write build/ and print the figures of reports/, never run by CI. The kit comparison
# simulates the kit inverters on the rc netlists that make lib writes.
studies: cells lib
	python3 studies/implant_edge/run.py
	python3 benches/sizing/extracted.py
	python3 studies/kit_compare/run.py

cargo-test:
	$(CARGO) test --release --locked --workspace
	python3 -m unittest discover -s benches/sizing -p 'test_*.py'
	python3 -m unittest discover -s benches/chain -p 'test_*.py'
	python3 -m unittest discover -s benches/pair -p 'test_*.py'
	python3 -m unittest discover -s studies/implant_edge -p 'test_*.py'
	python3 -m unittest discover -s studies/kit_compare -p 'test_*.py'
	python3 -m unittest discover -s tests/lib -p 'test_*.py'
	python3 -m unittest discover -s benches/hop -p 'test_*.py'
	python3 -m unittest discover -s tests/wire -p 'test_*.py'
	python3 -m unittest discover -s tests/hop -p 'test_*.py'
	tests/make_cells.sh
	tests/mag_views.sh
	tests/routed_flow.sh

# the .mag view is judged again on drc, lvs and abutment, in a folder of its own. A run with --only
# ends PARTIAL when everything in it passes, so any other verdict fails the test.
MAG_SIGNOFF := build/signoff/envat-mag

mag-signoff:
	@mkdir -p build/signoff
	@$(SIGNOFF) run signoff/envat.toml -D view=mag --only drc,lvs,abutment --out $(MAG_SIGNOFF) > $(MAG_SIGNOFF).log 2>&1; \
	status=$$?; cat $(MAG_SIGNOFF).log; \
	[ $$status -eq 0 ] && tail -n 1 $(MAG_SIGNOFF).log | grep -q '^SIGNOFF PARTIAL '

# each stage prints its wall time; signoff's verdict is kept while the open items are printed
stage = start=$$(date +%s); $(1); status=$$?; echo "== $(2): $$(( $$(date +%s) - start )) s"; [ $$status -eq 0 ]

test:
	@$(call stage,$(MAKE) --no-print-directory cargo-test,unit tests)
	@$(call stage,$(MAKE) --no-print-directory cells wire,build)
	@$(call stage,$(MAKE) --no-print-directory lib,lib)
	@$(call stage,$(MAKE) --no-print-directory lib-figures,second computations of the Liberty)
	@$(call stage,$(MAKE) --no-print-directory mag-signoff,signoff of the .mag view)
	@$(call stage,$(MAKE) --no-print-directory blocks,blocks)
	@$(call stage,$(SIGNOFF) run signoff/envat.toml,signoff); \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
	@$(call stage,$(MAKE) --no-print-directory hop-figures,second computations of the hop bench)

clean:
	rm -rf build
