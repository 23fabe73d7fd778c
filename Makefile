SPEC ?= spec/ku_dsa.toml
PYTHON ?= python3
PACKAGES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
CONFIGS := dsa cpump dsa_top
SIZED ?= design/ku_dsa.sized.toml

.PHONY: all install design switch-fit benchmark netlists layouts extract junctions nport welltie signoff test clean

all: install netlists layouts signoff

netlists:
	$(PYTHON) -m telstep.netlist $(SPEC)

# the sized design of the equation stage, and the switch fit that its resistor values use
design:
	$(PYTHON) -m telstep.design $(SPEC)

switch-fit:
	$(PYTHON) -m telstep.equations.switch $(SPEC)

benchmark:
	$(PYTHON) -m telstep.benchmark

layouts:
	$(PYTHON) -m telstep.layout $(SPEC)

# the bit cells and pads that the sized design holds
extract: netlists layouts
	@cells="$$($(PYTHON) -m telstep.bitcells $(SIZED))" || exit 1; \
	signoff extract signoff/dsa.toml sw_series sw_shunt spdt dpdt $$cells

# wiring on every RF port, per-cell Touchstone files in build/nport (and with the isolbox junctions in
# build/nport_junctions), the code-0 chain built from each, and each T's phase error on its schematic and
# its extracted netlist;
# the wiring report fails only when it can't read a netlist, since pytest judges the budget
nport: extract
	$(PYTHON) -m telstep.wiring; test $$? -ne 2
	$(PYTHON) -m telstep.nport
	$(PYTHON) -m telstep.cascade
	$(PYTHON) -m telstep.nport --junctions build/gds --out build/nport_junctions
	$(PYTHON) -m telstep.cascade --touchstone build/nport_junctions
	$(PYTHON) -m telstep.equations.compensation

junctions: extract
	$(PYTHON) -m telstep.junctions

# every configuration runs; one that ends in FAIL or ERROR fails the target
signoff: netlists layouts
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

welltie: layouts
	$(PYTHON) -m telstep.welltie

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# pytest comes first, so that it compares the committed netlists before they are rewritten
test: install
	$(PYTHON) -m pytest -q -rP
	$(MAKE) welltie
	$(MAKE) junctions
	$(MAKE) nport
	$(MAKE) signoff

clean:
	rm -rf build runs
