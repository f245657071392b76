# alrow build and test entry points
SHELL := /bin/bash
export BASH_ENV := $(CURDIR)/scripts/env.sh

CARGO  ?= cargo
ALROW  := target/release/alrow
CONFIG := signoff/alrow.toml
TIMED  := scripts/timed
JOBS   ?= $(shell nproc)

# Inputs
CELLS      := $(notdir $(patsubst %/,%,$(wildcard cells/*/)))
CORNERS    := tt_025C_0v50 ss_n40C_0v50 ff_085C_0v50
SOURCES    := Cargo.toml Cargo.lock $(wildcard crates/*/Cargo.toml) $(shell find crates -name '*.rs')
SCHEMATICS := $(wildcard cells/*/*.cdl)
MODELS     := $(wildcard cells/*/*.v)

# Outputs
GDS       := $(CELLS:%=build/gds/%.gds)
VIEWS     := $(GDS) $(CELLS:%=build/mag/%.mag) $(CELLS:%=build/lef/%.lef) build/lef/alrow12.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY   := $(CORNERS:%=build/lib/alrow__%.lib)

.DELETE_ON_ERROR:
.PHONY: all views cargo draw extract char readback test cargo-test py-test signoff lef lib clean

all: views char

views: draw extract

cargo: $(ALROW)
draw: $(VIEWS)
extract: $(EXTRACTED)
char: $(LIBERTY)

# Touch the binary because cargo leaves it alone when nothing it uses has changed.
$(ALROW): $(SOURCES)
	$(TIMED) cargo-build $(CARGO) build --release --locked
	touch $@

$(VIEWS) &: $(ALROW) $(SCHEMATICS)
	$(TIMED) draw $(ALROW) draw --out build

$(EXTRACTED) &: $(GDS) $(SCHEMATICS) $(CONFIG) signoff/alrow.limits.toml
	$(TIMED) extract signoff extract $(CONFIG)

# The same run writes the models with specify lines to build/verilog.
$(LIBERTY) &: $(EXTRACTED) $(ALROW) $(MODELS)
	$(TIMED) char $(ALROW) char -j $(JOBS) --out build

# Refresh the committed LEF from the build (signoff's rebuilt check compares them) and the pages made from it.
lef: draw
	cp build/lef/*.lef lef/
	$(MAKE) doc

# Refresh the committed Liberty and the models' specify lines. A model is copied
# only when it differs, because a newer cells/*/*.v sends make back to char.
lib: char
	cp build/lib/*.lib lib/
	for model in build/verilog/*.v; do cell=$$(basename $$model .v); cmp -s $$model cells/$$cell/$$cell.v || cp $$model cells/$$cell/; done
	$(MAKE) doc

# Datasheet pages from the committed Liberty, LEF and schematics, so no build is needed
.PHONY: doc
doc:
	python3 scripts/datasheet.py --out doc/cells

# Magic reads each .mag back and its GDS must equal ours.
readback: draw
	$(TIMED) readback python3 scripts/mag_readback.py $$($(ALROW) list)

# tests/test_make.py checks that nothing is out of date, so py-test waits for the whole build.
py-test: all
	$(TIMED) py-test python3 -m unittest discover -s tests -p 'test_*.py'

cargo-test: views
	$(TIMED) cargo-test $(CARGO) test --release --locked

signoff: all
	$(TIMED) signoff signoff run $(CONFIG)

test: cargo-test py-test readback signoff

clean:
	rm -rf build
