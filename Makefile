# Sisbam build, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/sisbam.toml
CORNER ?= typical
JOBS ?= $(shell nproc)
BENCHES := carrier powerdown stability1 stability2 psrr replay phases comparator sampler dac

LAYOUT := build/layout

.PHONY: all build layout layout-plots rtl loop replay-search tables sizing stability-decks test signoff budget pending psrr-reference psrr-shunts crossings cmfb-probe leakage clean $(addprefix bench-,$(BENCHES))

all: build

build: rtl loop layout

rtl: build/rtl/sisbam_sequencer.spice

build/rtl/sisbam_sequencer.spice: rtl/sisbam_sequencer.sv flow/synth.sh
	bash flow/synth.sh

loop:
	$(PYTHON) -m sisbam.loop

# drawn cells of the first resonator, written to build/layout/CELL.gds, and
# their extracted netlists with each device's fingers merged
EXTRACTED := $(LAYOUT)/sisbam_opamp.extracted.spice $(LAYOUT)/sisbam_res1_network.extracted.spice \
	$(LAYOUT)/sisbam_res1.extracted.spice

layout: $(LAYOUT)/sisbam_res1.gds $(EXTRACTED) $(LAYOUT)/stability_res1.spice

# Magic writes each finger as a transistor of its own, which multiplies the
# devices that every bench evaluates by up to seven
$(LAYOUT)/%.extracted.spice: $(LAYOUT)/%.gds spice/%.spice spice/sisbam_sampler.spice spice/sisbam_dac.spice sisbam/fingers.py
	signoff extract -D opamp_extracted= -D network_extracted= -D res1_extracted= --out build/extract signoff/sisbam_res1.toml $*
	$(PYTHON) -m sisbam.fingers build/extracted/$*.spice $@

$(LAYOUT)/sisbam_res1.extracted.spice: spice/sisbam_opamp.spice spice/sisbam_res1_network.spice

# the first resonator as extracted, opened at its op-amp's gates for stability1's probes
$(LAYOUT)/stability_res1.spice: $(LAYOUT)/sisbam_res1.extracted.spice sisbam/probed.py spice/sisbam_opamp.spice
	$(PYTHON) -m sisbam.probed $< $@

$(LAYOUT)/sisbam_opamp.gds: layout/sisbam_opamp.py layout/draw.py layout/devices.py
	$(PYTHON) layout/sisbam_opamp.py

$(LAYOUT)/sisbam_sampler.gds: layout/sisbam_sampler.py layout/draw.py layout/devices.py
	$(PYTHON) layout/sisbam_sampler.py

$(LAYOUT)/sisbam_res1_network.gds: layout/sisbam_res1_network.py layout/draw.py $(LAYOUT)/sisbam_sampler.gds $(LAYOUT)/sisbam_opamp.gds
	$(PYTHON) layout/sisbam_res1_network.py

# doc/layout_*.png from the built GDS
layout-plots: layout
	$(PYTHON) -m sisbam.layout_plot $(LAYOUT)/sisbam_res1.gds sisbam_res1 doc/layout_res1.png
	$(PYTHON) -m sisbam.layout_plot $(LAYOUT)/sisbam_opamp.gds sisbam_opamp doc/layout_opamp.png

$(LAYOUT)/sisbam_res1.gds: layout/sisbam_res1.py $(LAYOUT)/sisbam_res1_network.gds $(LAYOUT)/sisbam_opamp.gds
	$(PYTHON) layout/sisbam_res1.py

# rewrites benches/replay.sp from the behavioural loop's worst carrier phase
replay-search:
	$(PYTHON) -m sisbam.replay

tables:
	$(PYTHON) -m sisbam.tables

sizing: tables
	$(PYTHON) -m sisbam.sizing

# rewrites benches/stability1.sp and benches/stability2.sp from the resonator parents
stability-decks:
	$(PYTHON) -m sisbam.stability_decks

test:
	$(PYTHON) -m pytest -v tests

# the drawn first resonator's own configuration, then the whole macro
signoff: build
	status=0; \
	signoff run -j $(JOBS) signoff/sisbam_res1.toml || status=$$?; \
	signoff run -j $(JOBS) $(CONFIG) || status=$$?; \
	exit $$status

# ratios of the last sign-off run's CPU times against the plan's budget:
# make budget WALL=<the run's wall time in seconds>
budget:
	$(PYTHON) -m sisbam.budget build/signoff/sisbam --wall $(WALL)

pending:
	@cat signoff/pending

# one bench at one corner: make bench-carrier CORNER=slow_cold
$(addprefix bench-,$(BENCHES)): bench-%: build
	signoff sim $(CONFIG) $* --corner $(CORNER)

# outside CI: the psrr bench's circuit with the supply tone on and off at two
# phases and tight tolerances, at typical and slow_cold with no mismatch
psrr-reference: build
	$(PYTHON) -m sisbam.psrr_reference deck
	signoff sim -j 2 signoff/outside.toml psrr_reference --corner typical,slow_cold --samples 0

# outside CI: each cell's power-down current at fast_hot against the whole
# macro's, for the leakage table in doc/leakage.rst
leakage: build
	signoff sim signoff/outside.toml leakage --corner fast_hot

# outside CI: the worst slow_cold psrr sample of the last sign-off run at
# reltol 1e-4 with 1 GOhm and 1 TOhm shunts, which must agree within 0.5 dB
psrr-shunts:
	$(PYTHON) -m sisbam.psrr_shunts

# outside CI: the op-amp's common-mode probe at the three corners and the
# five crossings (signoff/crossings.toml includes signoff/outside.toml)
cmfb-probe: build
	signoff sim -j 4 signoff/crossings.toml cmfb_probe --corner typical,slow_cold,fast_hot,slow_hot,fast_cold_low,fast_hot_low,slow_cold_bcs,fast_hot_wcs

# outside CI: each block's shortest bench at the crossing corners of
# signoff/crossings.toml, tabled in doc/crossings_results.rst
crossings: build
	$(PYTHON) -m sisbam.crossings

clean:
	rm -rf build
