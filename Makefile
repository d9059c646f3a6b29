PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/dietune.toml
BENCHES := trim range dac ac thd noise tran step drift
BLOCKS := cccdba_block cccda_block cccda_input_block summer_block bias_block \
	tune_master_block tune_comparator_block levelshift_block codemux_block detectors_block
CORNER ?= tt
# cores that each signoff sim of a record may take
JOBS ?= 8

.PHONY: all fixture gmid model typical blocks crossings mismatch budget sweep spread thd_record layout picture test pytest signoff pending plots curves clean

all: typical

fixture: benches/fixture.spice benches/nominal.spice benches/fixture_loop.spice tests/cases/garbled_ac.txt

benches/fixture.spice benches/nominal.spice benches/fixture_loop.spice: benches/make_fixture.py dietune/trim.py dietune/tune.py
	$(PYTHON) benches/make_fixture.py

tests/cases/garbled_ac.txt: tests/cases/make_cases.py dietune/measure.py
	$(PYTHON) tests/cases/make_cases.py

build/gds/cccdba.gds: layout/cccdba.py cells/cccdba.spice
	$(PYTHON) layout/cccdba.py $@

# the kit's rules LU.b and wide-metal spacing, by the project's own check
layout: build/gds/cccdba.gds
	$(PYTHON_EXE) layout/rules.py build/gds/cccdba.gds

picture: doc/cccdba_layout.png

doc/cccdba_layout.png: build/gds/cccdba.gds layout/picture.py
	klayout -zz -rd gds=build/gds/cccdba.gds -rd png=$@ -r layout/picture.py

# the Verilog-A models, compiled for design work; the model bench compiles its own copy
MODULES := cccdba cccda cccda_input summer bias
model: $(MODULES:%=build/model/%.osdi)

build/model/%.osdi: model/%.va model/law.vams
	@mkdir -p $(@D)
	openvaf $< -o $@

gmid:
	$(PYTHON) -m dietune.gmid --out build/gmid

# every bench at one corner, for design work; a missed row is a result here, so the
# run counts as done once its table is written
typical: fixture build/gds/cccdba.gds
	-signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --out build/typical
	@test -s build/typical/spec/table.md && cat build/typical/spec/table.md

# block benches at every corner, outside the sign-off rows; they probe devices by their
# schematic names, which the extraction renumbers, so they run on the schematic
blocks:
	signoff sim $(CONFIG) $(BLOCKS) --schematic --corner tt,ss_cold,ss_hot,ff_cold --out build/blocks

# each block's bench and the trim and range benches at the crossings of the ranges; a
# missed figure is a result here, so the record is written whatever the benches print
CROSSINGS := ss_cold,ff_hot_3v0,ss_hot_bcs,ff_cold_wcs
crossings: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) benches/crossings.toml $(BLOCKS) --schematic --corner $(CROSSINGS) --out build/crossings/blocks
	-signoff sim -j $(JOBS) benches/crossings.toml trim range --corner $(CROSSINGS) --samples 0 --out build/crossings/filter
	$(PYTHON) -m dietune.records crossings build/crossings/blocks/spec build/crossings/filter/spec \
		--corners $(CROSSINGS) --out doc/crossings.md \
		--run "signoff sim benches/crossings.toml $(BLOCKS) --schematic; trim range --samples 0, both at --corner $(CROSSINGS)"

# 30 fixed-seed mismatch samples of the untrimmed f0, the trimmed peak gain and the offsets,
# at tt and at ff_cold, where the trimmed peak gain is highest
mismatch: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) $(CONFIG) trim offset --samples 30 --corner tt,ff_cold --out build/mismatch
	$(PYTHON) -m dietune.records mismatch build/mismatch/spec --out doc/mismatch.md \
		--run "signoff sim $(CONFIG) trim offset --samples 30 --corner tt,ff_cold"

# the error budget's runs: one factor moved at a time from the typical corner, and the
# sign-off corners, with the band-pass noise split by part of the filter
BUDGET_CORNERS := tt,tt_wcs,tt_bcs,ss_typ,ff_typ,tt_0c,tt_70c,tt_3v0,tt_3v6,ss_cold,ss_hot,ff_cold
budget: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) benches/budget.toml trim noise_paths --corner $(BUDGET_CORNERS) --samples 0 --out build/budget
	$(PYTHON) -m dietune.records budget build/budget/spec --corners $(BUDGET_CORNERS) --out doc/budget_runs.md \
		--run "signoff sim benches/budget.toml trim noise_paths --corner $(BUDGET_CORNERS) --samples 0"

# records that only the model can make; each fits the model at its corner or sample first
RECORDS := benches/model_records.toml
SIGNOFF_CORNERS := tt,ss_cold,ss_hot,ff_cold
SPREAD_CORNERS := $(SIGNOFF_CORNERS),ff_hot_3v0,ss_hot_bcs,ff_cold_wcs
sweep: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) $(RECORDS) sweep --corner $(SIGNOFF_CORNERS) --samples 0 --out build/records/sweep
	$(PYTHON) -m dietune.model_records sweep build/records/sweep/spec --corners $(SIGNOFF_CORNERS) \
		--out doc/code_sweep.md --run "signoff sim $(RECORDS) sweep --corner $(SIGNOFF_CORNERS) --samples 0"

spread: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) $(RECORDS) spread trim --corner $(SPREAD_CORNERS) --samples 0 --out build/records/spread
	-signoff sim -j $(JOBS) $(RECORDS) spread --corner tt --samples 30 --out build/records/spread_samples
	$(PYTHON) -m dietune.model_records spread build/records/spread/spec build/records/spread_samples/spec \
		--corners $(SPREAD_CORNERS) --out doc/spread.md \
		--run "signoff sim $(RECORDS) spread trim --corner $(SPREAD_CORNERS) --samples 0; spread --corner tt --samples 30"

thd_record: fixture build/gds/cccdba.gds
	-signoff sim -j $(JOBS) $(RECORDS) thd_record --corner $(SIGNOFF_CORNERS) --samples 0 --out build/records/thd
	$(PYTHON) -m dietune.model_records thd build/records/thd/spec --corners $(SIGNOFF_CORNERS) \
		--out doc/thd_record.md --run "signoff sim $(RECORDS) thd_record --corner $(SIGNOFF_CORNERS) --samples 0"

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: gmid pytest signoff pending

# plots of the datasheet, from the typical run of the ac bench
plots: fixture build/gds/cccdba.gds
	-signoff sim $(CONFIG) ac --corner tt --samples 0 --out build/plots
	$(PYTHON) -m dietune.plots

# curves of the datasheet on the filter with the extracted core, outside CI; the tables
# stay under build/curves and the plots go to doc
CURVES_SIM := signoff sim benches/datasheet.toml -j 2
curves: fixture build/gds/cccdba.gds
	$(CURVES_SIM) noise_density impedance retune --corner tt --out build/curves/typical
	$(CURVES_SIM) compliance --corner tt,ss_cold --out build/curves/compliance
	$(CURVES_SIM) codes --corner tt,ss_cold,ss_hot,ff_cold --out build/curves/codes
	$(PYTHON) -m dietune.curves_plot build/curves doc

clean:
	rm -rf build
