PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk

CASES := $(sort $(wildcard tests/cases/*.yaml))
MATCHED := tests/cases/pairs.yaml tests/cases/mirrors.yaml
RINGED := $(filter-out tests/cases/capacitors.yaml,$(CASES))
SOURCES := $(wildcard rinprim/*.py rinprim/*/*.py)
PACKAGES := gdstk==1.0.2 PyYAML klayout numpy scipy lcapy pytest

.PHONY: all deps cells rebuild-cells sweep check-sweep check-rings check-centroid device-data check-device-data check-sizing check-saturation calibrate check-ith check-discriminator unit test clean

all: deps cells

# SET-UP
deps: build/.deps

build/.deps: pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@mkdir -p build && touch $@

# PRIMITIVES
cells: build/.cells

build/.cells: build/.deps $(CASES) $(SOURCES)
	$(PYTHON) -m rinprim build $(CASES) --out build
	@touch $@

rebuild-cells:
	$(PYTHON) -m rinprim build $(CASES) --out build
	@touch build/.cells

sweep:
	$(PYTHON) -m rinprim.cells.sweep

check-sweep:
	$(PYTHON) -m rinprim.cells.sweep --check

# OWN CHECKS
check-rings: cells
	$(PYTHON) -m rinprim.checks.rings $$($(PYTHON) -m rinprim list --gds build $(RINGED))

check-centroid: cells
	$(PYTHON) -m rinprim.checks.centroid $$($(PYTHON) -m rinprim list --gds build $(MATCHED))

# CHANNEL SIZING
device-data: build/.deps
	$(PYTHON) -m rinprim.channel.characterise

check-device-data: build/.deps
	$(PYTHON) -m rinprim.channel.characterise --check

check-sizing: build/.deps
	$(PYTHON) -m rinprim.channel.sizing --check-doc doc/sizing.md

# CHANNEL SCHEMATIC
# Reads the pulse deck's runs of the last sign-off run of the channel.
check-saturation: build/.deps
	$(PYTHON) -m rinprim.channel.saturation build/signoff/channel/spec/pulse

# Reads the pulse and offset decks' runs of the last sign-off run of the channel.
check-discriminator: build/.deps
	$(PYTHON) -m rinprim.channel.discriminator build/signoff/channel/spec

# THRESHOLD CALIBRATION
calibrate: build/.deps
	$(PYTHON) -m rinprim.channel.calibrate --write

check-ith: build/.deps
	$(PYTHON) -m rinprim.channel.calibrate --check

# TESTS AND SIGN-OFF
unit: cells
	$(PYTHON) -m pytest -q -rx tests

test: all
	$(MAKE) unit
	$(MAKE) check-sweep
	$(MAKE) check-rings
	$(MAKE) check-centroid
	$(MAKE) check-device-data
	$(MAKE) check-sizing
	$(MAKE) check-ith
	signoff run signoff/primitives.toml
	signoff run signoff/channel.toml
	$(MAKE) check-saturation
	$(MAKE) check-discriminator
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
