PYTHON ?= python3
DESIGN ?= designs/ifsdm.toml

.PHONY: build test signoff deps benches clean

build: deps
	$(PYTHON) -m jolif build $(DESIGN)

test: deps
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/ifsdm.toml

# refresh the committed bench decks after a template change
benches: deps
	$(PYTHON) -m jolif build $(DESIGN) --benches benches

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

clean:
	rm -rf build
