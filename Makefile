SPEC ?= spec/ku_dsa.toml
PYTHON ?= python3
PACKAGES = $(shell $(PYTHON) -c "import tomllib; print(' '.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['dependencies']))")
CONFIGS := dsa cpump dsa_top
SIZED ?= design/ku_dsa.sized.toml

.PHONY: all install size design cell-data paths chain-model loss switch-fit switch-extracted models benchmark netlists layouts extract inductors inductor-check junctions nport \
	welltie stitched core-junctions connectivity lead-paths spiral-choice signoff test clean

all: install netlists layouts signoff

netlists:
	$(PYTHON) -m telstep.decode
	$(PYTHON) -m telstep.netlist $(SPEC)

# the optimiser's stages that are built, the sized design and its estimates against their limits
size:
	$(PYTHON) -m telstep.cli size $(SPEC)

# the sized design of the equation stage alone
design:
	$(PYTHON) -m telstep.optimise.equations $(SPEC)

# where code 0's power goes on the chain model, instance by instance, at every corner
loss:
	$(PYTHON) -m telstep.cli loss $(SPEC)

# the switch cells as measured, each T's extraction against its parts, the other bit cells' port wiring and
# the inductor leads, which the equation stage's chain model reads; from the cells drawn for the sized design
cell-data: extract inductors
	$(PYTHON) -m telstep.optimise.cell_data $(SPEC)

# Ron, Coff and each port's capacitance of the drawn and extracted sw_series, checked against the switch bench
switch-extracted: extract
	$(PYTHON) -m telstep.optimise.switch_extracted $(SPEC)

switch-fit:
	$(PYTHON) -m telstep.optimise.switch_fit $(SPEC)

# the inductor model library, from the equations
models:
	$(PYTHON) -m telstep.equations.inductor

# each inductor cell's own extraction: its kit device, and its leads' cuts and capacitance
inductors: netlists layouts
	$(PYTHON) -m telstep.inductors extract $(SPEC)

# every drawn spiral against the model by Greenhouse's sum, each bit's phase drift, and the leads' share of it
inductor-check: layouts
	$(PYTHON) -m telstep.inductors check $(SPEC)
	$(PYTHON) -m telstep.inductors drift $(SPEC)
	$(PYTHON) -m telstep.inductors leads $(SPEC)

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
nport: extract inductors
	$(PYTHON) -m telstep.wiring; test $$? -ne 2
	$(PYTHON) -m telstep.nport --inductors build/inductors
	$(PYTHON) -m telstep.cascade --inductors
	$(PYTHON) -m telstep.nport --junctions build/gds --out build/nport_junctions --inductors build/inductors
	$(PYTHON) -m telstep.cascade --touchstone build/nport_junctions --inductors
	$(PYTHON) -m telstep.optimise.compensation

junctions: extract
	$(PYTHON) -m telstep.junctions

# the core's netlist stitched from its leaves' extractions, and the same with isolbox junctions and the
# leads' inductance, and the spirals' mutual inductance by Greenhouse's sum of the drawn core as K lines, which
# signoff's netlist can't hold
stitched: extract inductors
	$(PYTHON) -m telstep.stitch

# sp64 at every corner on both stitched netlists and on the one with junctions, leads and the spirals'
# coupling, which holds the rows, with its 40 mismatch samples of sp64_short at tt; a binding row that
# misses fails unless it is pending
core-junctions: stitched
	$(PYTHON) -m telstep.stitch --run

# each lead's resistance from its spiral's pin to the switch device that it feeds, against the drawing of
# 9e2af18; a lead that falls less than the target fails unless it is a listed miss
lead-paths: extract inductors
	$(PYTHON) -m telstep.leadpath $(SPEC) --baseline tests/cases/leadpath/before_9e2af18.toml

# the spirals' trace width and inductance under the floor plan's limits, and the end pads, on the chain model;
# then each inductance spread to the widest spacing that its rows allow, against the spirals' coupling
spiral-choice:
	$(PYTHON) -m telstep.optimise.spiral_choice $(SPEC)
	$(PYTHON) -m telstep.optimise.spiral_choice $(SPEC) --coupling

# Re(-1/Y) of every on path of the spdt and dpdt against the lone sw_series, from the committed cell data
paths:
	$(PYTHON) -m telstep.optimise.paths

# the equation stage's chain model against the core's own sp64 runs at 14 GHz
chain-model:
	@test -d runs/stitched || { echo "chain-model: no runs/stitched, run make core-junctions first"; exit 1; }
	$(PYTHON) -m telstep.optimise.chain_check runs/stitched

# the core's drawn joints against its schematic, and nothing else on an RF net
connectivity: layouts
	$(PYTHON) -m telstep.connectivity

# every configuration runs; one that ends in FAIL or ERROR fails the target
signoff: netlists layouts inductors stitched
	@status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; exit $$status

welltie: layouts
	$(PYTHON) -m telstep.welltie

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)

# each step of the test target, with its wall time
timed = start=$$(date +%s); $(2); status=$$?; echo "wall time of $(1): $$(($$(date +%s) - start)) s"; exit $$status

# pytest comes first, so that it compares the committed netlists before they are rewritten
test: install
	@$(call timed,pytest,$(PYTHON) -m pytest -q -rP)
	@$(call timed,inductor-check,$(MAKE) inductor-check)
	@$(call timed,welltie,$(MAKE) welltie)
	@$(call timed,junctions,$(MAKE) junctions)
	@$(call timed,connectivity,$(MAKE) connectivity)
	@$(call timed,core-junctions,$(MAKE) core-junctions)
	@$(call timed,chain-model,$(MAKE) chain-model)
	@$(call timed,lead-paths,$(MAKE) lead-paths)
	@$(call timed,nport,$(MAKE) nport)
	@$(call timed,signoff,$(MAKE) signoff)

clean:
	rm -rf build runs
