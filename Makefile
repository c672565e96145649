# SCPA6 build: layouts, netlists and LEF from source, then sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# the venv holds only the dependencies; the package runs from the work tree, so that a
# patched copy of the project runs its own code
VENV ?= $(HOME)/.venvs/alfscpaprims
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

CELLS := cap_array switch_slice mos_sampler
SCHEMATICS := cap_array switch_slice
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LEFS := build/lef/cap_array.lef
SOURCES := $(wildcard alfscpaprims/*.py alfscpaprims/*/*.py)

CORNERS := tt ss_hot ff_cold sf fs

.PHONY: all layout signoff test pytest check-layout characterize venv clean

all: layout signoff

venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet "klayout>=0.30" numpy pytest
	touch $@

layout: $(GDS) $(NETLISTS) $(LEFS)

build/gds/cap_array.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.capacitor_array $@

build/gds/switch_slice.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.switch_slice $@

build/gds/mos_sampler.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.sampler $@

build/netlist/%.spice: xschem/%.sch xschem/*.sym scripts/xschem_netlist.sh
	@mkdir -p $(@D) $(HOME)/.xschem
	scripts/xschem_netlist.sh $* $(@D)

build/lef/%.lef: build/gds/%.gds $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.lef $< $@

check-layout: build/gds/cap_array.gds
	$(PYTHON) -m alfscpaprims.checks --require-array build/gds/cap_array.gds

# characterisation outside CI: the slice bench on the extracted slice at every corner
characterize: layout
	@mkdir -p build/characterize
	for corner in $(CORNERS); do \
		signoff sim signoff/scpa6.toml slice --corner $$corner --out build/characterize/slice_$$corner \
			> build/characterize/slice_$$corner.txt || exit 1; \
	done
	grep -h "^slice " build/characterize/slice_*.txt

signoff: layout
	signoff run signoff/scpa6.toml

pytest: layout | $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

test: pytest signoff

clean:
	rm -rf build
