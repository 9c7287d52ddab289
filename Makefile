CONFIG := signoff/jarrah_quad.toml
CORNER ?= tt

.PHONY: all build sim test check pending clean

all: build

build:

sim:
	signoff sim $(CONFIG) conversion --corner $(CORNER)

test:
	tclsh tests/all.tcl

check: build test
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build spec
