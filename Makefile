VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CASES := $(basename $(notdir $(wildcard tests/cases/*.toml)))
BLOCK_CASES := $(basename $(notdir $(wildcard tests/cases/blocks/*.toml)))
CELLS := mirror_n mirror_p pair_n mirror_1to4_n tail_n $(CASES) $(BLOCK_CASES)

.PHONY: all cells views sizing checks check-centroid check-lu check-wide test signoff clean

all: cells

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet --editable ".[test]"
	touch $(PYTHON)

cells: $(PYTHON)
	$(PYTHON) -m rocksalt.build --out build

# Committed views, compared with fresh builds by signoff's rebuilt check
views: cells
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

# Device tables and doc/sizing.md; the tables are committed, so CI does not remake them
sizing: cells
	$(PYTHON) -m rocksalt.sizing.sweeps --out sizing/tables
	$(PYTHON) -m rocksalt.sizing.report

# Commands run from the project root, so its rocksalt/ comes before the installed copy.
check-centroid:
	$(PYTHON) -m rocksalt.checks.centroid $(CELLS)

check-lu:
	$(PYTHON) -m rocksalt.checks.rules $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

check-wide:
	$(PYTHON) -m rocksalt.checks.rules --wide $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))

checks: check-centroid check-lu check-wide

test: all
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory checks
	$(MAKE) --no-print-directory signoff

# Only a last line of SIGNOFF PASS counts; OPEN exits 0 but is not signed off.
signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).txt; \
	  signoff run $$config -v 2>&1 | tee $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*) ;; *) echo "not signed off: $$config"; status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
