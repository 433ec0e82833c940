PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/tia.toml
BENCHES := ac noise loop offset yield power headroom psrr eye gain
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := build/signoff/typical
JOBS ?=
JOBS_FLAG := $(if $(JOBS),-j $(JOBS))

.PHONY: all typical tables sizing model model-params crossings offset300 unit signoff pending test readme datasheet datasheet-tables clean

all: typical

# BENCHES AT THE TYPICAL CORNER
# signoff sim fails on any miss and knows no pending list, so its status is
# dropped and the table is judged against signoff/pending: a missed row or a
# failed bench fails unless it is listed there.
typical: layout
	-signoff sim $(CONFIG) $(BENCHES) --corner tt $(JOBS_FLAG) --out $(TYPICAL)
	@echo; cat $(TYPICAL)/spec/table.md; echo
	$(PYTHON) benches/open_rows.py $(TYPICAL)/spec/table.md --config $(CONFIG) --benches $(BENCHES)

# SIZING
tables:
	$(PYTHON) sizing/sweep.py --out build/gmid --jobs 2

sizing: tables
	$(PYTHON) sizing/tia_sizing.py --tables build/gmid

# BEHAVIOURAL MODEL
# The model bench compiles model/tia.va again in each of its runs; this target
# builds the OSDI file that a receiver bench loads.
model:
	mkdir -p build/model
	openvaf model/tia.va -o build/model/tia.osdi

# Parameters at every corner from a fresh run of the model bench, for a
# receiver bench (model/params/CORNER.inc).
model-params:
	signoff sim $(CONFIG) model --out build/model/run
	$(PYTHON) model/collect.py build/model/run/spec/model model/params

# RUNS OUTSIDE CI
# Both end with the tool's own verdict or table; a missed row there is a finding
# to record in doc/design_notes.rst, so their exit status is printed, not kept.
crossings:
	-signoff run signoff/crossings/tia_crossings.toml $(JOBS_FLAG) --out build/crossings
	@cat build/crossings/spec/table.md

offset300:
	signoff sim $(CONFIG) offset --samples 300 --out build/offset300
	$(PYTHON) benches/sample_stats.py build/offset300/spec/offset vos_mv

# CI
unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: unit sizing layout model signoff pending

# LAYOUT
# KLayout's own Python ($PYTHON_EXE) evaluates the kit's PCells. The kit writes
# preprocessed modules under fixed names in the temporary folder and deletes
# them, so every run gets its own TMPDIR to let builds run side by side.
GDS ?= build/gds/tia.gds

.PHONY: layout layout-png
layout:
	@tmp=$$(mktemp -d) && status=0; \
	echo "$(PYTHON_EXE) layout/tia_layout.py --cells cells --out $(GDS)"; \
	TMPDIR=$$tmp $(PYTHON_EXE) layout/tia_layout.py --cells cells --out $(GDS) || status=$$?; \
	rm -rf $$tmp; exit $$status

layout-png: layout
	@tmp=$$(mktemp -d) && status=0; \
	echo "$(PYTHON_EXE) layout/tia_render.py --gds $(GDS) --out doc/tia_layout.png"; \
	TMPDIR=$$tmp $(PYTHON_EXE) layout/tia_render.py --gds $(GDS) --out doc/tia_layout.png || status=$$?; \
	rm -rf $$tmp; exit $$status

# DATASHEET PLOTS
# The script runs its own signoff sims into build/datasheet, two cores at a time.
datasheet: layout-png
	$(PYTHON) doc/datasheet_plots.py --out build/datasheet --jobs 2

# tables of doc/datasheet.rst from the last full signoff run of signoff/tia.toml
datasheet-tables:
	$(PYTHON) doc/datasheet_tables.py --run build/signoff/tia/spec --datasheet doc/datasheet.rst

readme:
	$(PYTHON) doc/results_table.py build/signoff/tia/spec/table.md README.md

clean:
	rm -rf build
