PYTHON ?= python3
VENV := build/venv

.PHONY: run test

run: $(VENV)/.installed
	$(VENV)/bin/tocsin run

# One xdist worker a core this process may use; nproc follows taskset, where -n auto
# counts every core of the machine once psutil is installed.
test: $(VENV)/.installed
	$(VENV)/bin/python -m pytest -q -n $(shell nproc) --dist loadgroup

$(VENV)/.installed: pyproject.toml
	@echo "make: installing tocsin and its packages into $(VENV), once (about a minute)"
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
