PYTHON ?= python3
CONFIG := signoff/dietune.toml
BENCHES := trim range dac ac thd noise tran step drift
CORNER ?= tt

.PHONY: all fixture gmid typical test pytest signoff pending plots clean

all: typical

fixture: benches/fixture.spice benches/nominal.spice tests/cases/garbled_ac.txt

benches/fixture.spice benches/nominal.spice: benches/make_fixture.py dietune/trim.py
	$(PYTHON) benches/make_fixture.py

tests/cases/garbled_ac.txt: tests/cases/make_cases.py dietune/measure.py
	$(PYTHON) tests/cases/make_cases.py

gmid:
	$(PYTHON) -m dietune.gmid --out build/gmid

# one corner of every bench, for design work
typical: fixture
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

pytest: fixture
	$(PYTHON) -m pytest -q tests

signoff: fixture
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: gmid pytest signoff pending

plots: fixture
	$(PYTHON) -m dietune.plots

clean:
	rm -rf build
