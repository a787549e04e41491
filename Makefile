# Sisbam build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/sisbam.toml
CORNER ?= typical
BENCHES := carrier wakeup powerdown stability1 stability2 psrr phases comparator

.PHONY: all build rtl loop tables sizing test signoff pending clean $(addprefix bench-,$(BENCHES))

all: build

build: rtl loop

rtl: build/rtl/sisbam_sequencer.spice

build/rtl/sisbam_sequencer.spice: rtl/sisbam_sequencer.sv flow/synth.sh
	bash flow/synth.sh

loop:
	$(PYTHON) -m sisbam.loop

tables:
	$(PYTHON) -m sisbam.tables

sizing: tables
	$(PYTHON) -m sisbam.sizing

test:
	$(PYTHON) -m pytest -v tests

signoff: build
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# one bench at one corner: make bench-carrier CORNER=slow_cold
$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
