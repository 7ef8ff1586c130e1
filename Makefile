# Cual: gm-C active inductor substitutes for SKY130

VENV := .venv
PYTHON := $(VENV)/bin/python
CUAL := $(VENV)/bin/cual

.PHONY: run build test tables pytest signoff check clean

# Each stage prints its wall time for doc/ci_budget.rst.
STAGE = start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

run: $(VENV)/installed
	$(CUAL) run

build: $(VENV)/installed
	@$(STAGE) $(CUAL) build

test: build pytest signoff
	@echo "signoff/pending, what is not met or not built yet:"
	@cat signoff/pending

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
