# alrow build and test entry points
CARGO  ?= cargo
ALROW  := target/release/alrow
CONFIG := signoff/alrow.toml
TIMED  := scripts/timed

.PHONY: all views cargo draw extract test cargo-test signoff lef clean

all: views

views: draw extract

cargo:
	$(TIMED) cargo-build $(CARGO) build --release --locked

draw: cargo
	$(TIMED) draw $(ALROW) draw --out build

extract: draw
	$(TIMED) extract signoff extract $(CONFIG)

# Refresh the committed LEF from the build (signoff's rebuilt check compares them).
lef: draw
	cp build/lef/*.lef lef/

cargo-test:
	$(TIMED) cargo-test $(CARGO) test --release --locked

signoff: views
	$(TIMED) signoff signoff run $(CONFIG)

test: cargo-test signoff

clean:
	rm -rf build
