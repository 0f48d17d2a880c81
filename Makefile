DESIGN ?= designs/ifsdm.toml
VENV ?= build/venv
PYTHON := $(VENV)/bin/python

# signoff's post scripts, fault builds and the tests call python3, which must be the project's
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: build test signoff deps benches clean

build: deps
	$(PYTHON) -m jolif build $(DESIGN)

# one pytest-xdist worker for each core this process may run on, whole files to a worker, long studies first
test: deps
	$(PYTHON) -m pytest -q -n $$($(PYTHON) -c 'import os; print(len(os.sched_getaffinity(0)))') --dist loadfile --no-loadscope-reorder --durations=20 tests

signoff: build
	signoff run signoff/ifsdm.toml

# refresh the committed bench decks after a template change
benches: deps
	$(PYTHON) -m jolif build $(DESIGN) --benches benches

deps: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
