SPEC ?= spec/ku_dsa.toml
PYTHON ?= python3
CONFIGS := dsa

.PHONY: all netlists layouts extract junctions signoff test clean

all: netlists layouts signoff

netlists:
	$(PYTHON) -m telstep.netlist $(SPEC)

layouts:
	$(PYTHON) -m telstep.layout $(SPEC)

extract: layouts
	signoff extract signoff/dsa.toml

junctions: extract
	$(PYTHON) -m telstep.junctions

signoff: netlists layouts
	@for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

test: netlists layouts
	$(PYTHON) -m pytest -q
	$(MAKE) junctions
	$(MAKE) signoff

clean:
	rm -rf build runs
