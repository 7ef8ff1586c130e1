# Cual: gm-C active inductor substitutes for SKY130

VENV := .venv
PYTHON := $(VENV)/bin/python
CUAL := $(VENV)/bin/cual

.PHONY: run build rules test tables pytest signoff check clean

# Each stage prints its wall time for doc/ci_budget.rst.
STAGE = start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

run: $(VENV)/installed
	$(CUAL) run

build: $(VENV)/installed
	@$(STAGE) $(CUAL) build

test: build rules pytest signoff
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

# the project's layout rule deck on every built tile and on gm_ota: capm.10 on each of them, and on each
# input pair (and each node's common-mode sensing pair) common-centroid, a dummy at each end of its rows
# and a closed substrate ring; bias_trim, mim_array and divider have no matched pair, so capm.10 alone
rules: build
	@$(STAGE) set -e; \
	$(PYTHON) -m cual.layout.deck build/gds/gm_core.gds --cell gm_core --pair INP,INN; \
	$(PYTHON) -m cual.layout.deck build/gds/gm_ota.gds --cell gm_ota --pair INP,INN --pair OUTP,OUTN; \
	$(PYTHON) -m cual.layout.deck build/gds/node_a.gds --cell node_a --pair OUTP,OUTN; \
	$(PYTHON) -m cual.layout.deck build/gds/node_b.gds --cell node_b --pair OUTP,OUTN; \
	$(PYTHON) -m cual.layout.deck build/gds/bias_trim.gds --cell bias_trim; \
	$(PYTHON) -m cual.layout.deck build/gds/mim_array.gds --cell mim_array; \
	$(PYTHON) -m cual.layout.deck build/gds/divider.gds --cell divider

pytest: $(VENV)/installed
	@$(STAGE) $(PYTHON) -m pytest -q

signoff: build
	@$(STAGE) signoff run signoff/biquad.toml

check: $(VENV)/installed
	$(CUAL) check

tables: $(VENV)/installed
	$(CUAL) gmid

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

clean:
	rm -rf build
