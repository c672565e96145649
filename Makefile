# SCPA6 build: layouts, netlists and LEF from source, then sign-off

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

# the venv holds only the dependencies; the package runs from the work tree, so that a
# patched copy of the project runs its own code
VENV ?= $(HOME)/.venvs/alfscpaprims
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)

CELLS := cap_array switch_slice mos_sampler duty_tuner_n duty_tuner_p lo_tree scpa6
SCHEMATICS := cap_array switch_slice duty_tuner_n duty_tuner_p lo_tree scpa6
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
LEFS := build/lef/cap_array.lef
SOURCES := $(wildcard alfscpaprims/*.py alfscpaprims/*/*.py)

CORNERS := tt ss_hot ff_cold sf fs

.PHONY: all layout signoff test pytest check-layout characterize venv kpex kpex-block kpex-venv magic clean schematics

# the extractions and the tests run side by side
JOBS ?= $(shell nproc)

all:
	$(MAKE) --jobs=$(JOBS) layout kpex magic
	$(MAKE) signoff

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

build/gds/duty_tuner_%.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.tuner $@ duty_tuner_$*

build/gds/lo_tree.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.lo_tree $@

build/gds/scpa6.gds: $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.scpa6.layout $@

# every schematic, because scpa6's netlist holds the subcircuits of the cells under it
build/netlist/%.spice: xschem/%.sch xschem/*.sch xschem/*.sym scripts/xschem_netlist.sh
	@mkdir -p $(@D) $(HOME)/.xschem
	scripts/xschem_netlist.sh $* $(@D)

# scpa6's schematic and symbol are generated from the unit map and design.py and committed;
# the build never rewrites them, and a test holds them to the generator
schematics: | $(VENV)/.installed
	$(PYTHON) -m alfscpaprims.scpa6.schematic xschem

build/lef/%.lef: build/gds/%.gds $(SOURCES) | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.lef $< $@

# klayout-pex extraction of every signed-off cell but the block, fingers merged with m, in its own
# Python 3.12 venv (doc/extraction.rst); signoff simulates cap_array and mos_sampler on these
# netlists. The block's klayout-pex run takes about 25 minutes, so only make characterize builds it.
KPEX_VENV ?= $(HOME)/.venvs/kpex
KPEX_BASE_PYTHON ?= /root/.pyenv/versions/3.12.1/bin/python
KPEX_CELLS := $(filter-out scpa6,$(CELLS))

kpex: $(KPEX_CELLS:%=build/kpex/%.spice)

kpex-block: build/kpex/scpa6.spice

# Magic's extraction of the block, fingers merged with m; signoff simulates scpa6 on it
magic: build/magic/scpa6.spice

build/magic/scpa6.spice: build/gds/scpa6.gds build/netlist/scpa6.spice alfscpaprims/magic.py alfscpaprims/kpex.py | $(VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.magic scpa6 --gds $< --schematic $(word 2,$^) --work build/magic/scpa6 -o $@

kpex-venv: $(KPEX_VENV)/.installed

$(KPEX_VENV)/.installed: requirements-kpex.txt
	$(KPEX_BASE_PYTHON) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install --quiet --requirement requirements-kpex.txt
	touch $@

build/kpex/mos_sampler.spice: SCHEMATIC_OF = tests/cases/mos_sampler.spice
build/kpex/%.spice: SCHEMATIC_OF = build/netlist/$*.spice

build/kpex/mos_sampler.spice: tests/cases/mos_sampler.spice
$(SCHEMATICS:%=build/kpex/%.spice): build/kpex/%.spice: build/netlist/%.spice

build/kpex/%.spice: build/gds/%.gds alfscpaprims/kpex.py | $(VENV)/.installed $(KPEX_VENV)/.installed
	@mkdir -p $(@D)
	$(PYTHON) -m alfscpaprims.kpex extract $* --gds $< --schematic $(SCHEMATIC_OF) \
		--kpex $(KPEX_VENV)/bin/kpex --work build/kpex/$* -o $@

check-layout: build/gds/cap_array.gds build/gds/scpa6.gds
	$(PYTHON) -m alfscpaprims.checks --require-array build/gds/cap_array.gds build/gds/scpa6.gds

# characterisation outside CI: the slice, the LO tree, the slice's supply current, the PMOS-based
# tuner and the duty bench at every corner, the duty bench's tuned phase over 20 mismatch
# samples at tt and 10 at ss_hot, and the whole block at full code at tt and ss_hot
characterize: layout kpex kpex-block magic
	@mkdir -p build/characterize
	for bench in slice tree supply duty_p duty; do \
		for corner in $(CORNERS); do \
			signoff sim signoff/scpa6.toml $$bench --corner $$corner --samples 0 \
				--out build/characterize/$${bench}_$$corner > build/characterize/$${bench}_$$corner.txt || exit 1; \
		done; \
	done
	signoff sim signoff/scpa6.toml duty --corner tt --samples 20 --out build/characterize/duty_samples \
		> build/characterize/duty_samples.txt
	signoff sim signoff/scpa6.toml duty --corner ss_hot --samples 10 --out build/characterize/duty_ss_samples \
		> build/characterize/duty_ss_samples.txt
	for corner in tt ss_hot; do \
		signoff sim signoff/scpa6.toml block --corner $$corner --samples 0 \
			--out build/characterize/block_$$corner > build/characterize/block_$$corner.txt || exit 1; \
	done
	grep -h "^slice \|^tree \|^supply \|^duty_p \|^duty \|^block " build/characterize/*.txt

signoff: layout kpex magic
	signoff run signoff/scpa6.toml

pytest: layout | $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

test:
	$(MAKE) --jobs=$(JOBS) pytest kpex magic
	$(MAKE) signoff

clean:
	rm -rf build
