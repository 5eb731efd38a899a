VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/gisanode.toml
CORNERS := tt ss_cold ff_hot
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all test tt tables input-sweep margins signoff clean

all: test

$(PYTHON): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# whole channel at the typical corner
tt: $(PYTHON)
	signoff sim $(CONFIG) pulse --corner tt
	signoff sim $(CONFIG) noise --corner tt
	signoff sim $(CONFIG) decay --corner tt

# gm/ID tables of the core devices, tt and 27 C
tables: $(PYTHON)
	$(PYTHON) design/gmid.py --out design/tables

# input device noise sweep at constant power
input-sweep: $(PYTHON)
	$(PYTHON) design/input_sweep.py

# saturation margin of every transistor at each corner
margins: $(PYTHON)
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) margins --corner $$corner > /dev/null || exit 1; \
	  $(PYTHON) -m gisanode.margins build/signoff/gisanode.sim.margins/spec/margins/$$corner/margins.txt \
	    --table > doc/results/margins_$$corner.txt || exit 1; \
	done

signoff: $(PYTHON)
	signoff run $(CONFIG)

clean:
	rm -rf build $(VENV)
