# alrow build and test entry points
CARGO  ?= cargo
ALROW  := target/release/alrow
CONFIG := signoff/alrow.toml
TIMED  := scripts/timed
JOBS   ?= $(shell nproc)

.PHONY: all views cargo draw extract char readback test cargo-test py-test signoff lef lib clean

all: views char

views: draw extract

cargo:
	$(TIMED) cargo-build $(CARGO) build --release --locked

draw: cargo
	$(TIMED) draw $(ALROW) draw --out build

extract: draw
	$(TIMED) extract signoff extract $(CONFIG)

char: extract
	$(TIMED) char $(ALROW) char -j $(JOBS) --out build

# Refresh the committed LEF from the build (signoff's rebuilt check compares them).
lef: draw
	cp build/lef/*.lef lef/

# Refresh the committed Liberty and the models' specify lines.
lib: char
	cp build/lib/*.lib lib/
	for model in build/verilog/*.v; do cell=$$(basename $$model .v); cp $$model cells/$$cell/; done

# Magic reads each .mag back and its GDS must equal ours.
readback: draw
	$(TIMED) readback python3 scripts/mag_readback.py $$($(ALROW) list)

py-test: views
	$(TIMED) py-test python3 -m unittest discover -s tests -p 'test_*.py'

cargo-test: views
	$(TIMED) cargo-test $(CARGO) test --release --locked

signoff: all
	$(TIMED) signoff signoff run $(CONFIG)

test: cargo-test py-test readback signoff

clean:
	rm -rf build
