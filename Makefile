PYTHON ?= python3
VENV := build/venv

.PHONY: run test

run: $(VENV)/.installed
	$(VENV)/bin/tocsin run

test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q

$(VENV)/.installed: pyproject.toml
	@echo "make: installing tocsin and its packages into $(VENV), once (about a minute)"
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
