VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CASES := $(basename $(notdir $(wildcard tests/cases/*.toml)))
BLOCK_CASES := $(basename $(notdir $(wildcard tests/cases/blocks/*.toml)))
PIERCE_ARRAYS := pierce_core pierce_sink pierce_rect pierce_caps pierce_nbias pierce_pbias pierce_pfeed \
  pierce_nrep pierce_nrep_out pierce_pseudo
CELLS := mirror_n mirror_p pair_n mirror_1to4_n tail_n ota load_caps res_pair $(PIERCE_ARRAYS) $(CASES) $(BLOCK_CASES)
OPEN_CONFIGS := signoff/ota.toml signoff/pierce.toml  # still being built, so SIGNOFF OPEN passes make test
OSDI := build/osdi/ota_tanh.osdi

.PHONY: all cells osdi model views sizing datasheet closed-loop checks check-centroid check-lu check-wide test signoff verdict clean

all: cells osdi

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet --editable ".[test]"
	touch $(PYTHON)

cells: $(PYTHON)
	$(PYTHON) -m rocksalt.build --out build

osdi: $(OSDI)

$(OSDI): veriloga/ota_tanh.va
	mkdir -p $(dir $@)
	openvaf veriloga/ota_tanh.va -o $@

# The tanh model's parameters from the sizing code; committed, so CI does not remake them
model: cells
	$(PYTHON) -m rocksalt.views.model

# Committed views, compared with fresh builds by signoff's rebuilt check
views: cells
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/
	$(PYTHON) -m rocksalt.views.symbol ota --out views/symbols/ota.sym

# Device tables and doc/sizing.md; the tables are committed, so CI does not remake them
sizing: cells
	$(PYTHON) -m rocksalt.sizing.sweeps --out sizing/tables
	$(PYTHON) -m rocksalt.sizing.report

# The datasheet is committed, so CI does not remake it. The commit is recorded before the run
# starts, because the run reads the tree as it stands then, and the page is written only from a
# run that make test would pass.
datasheet: all
	git rev-parse --short HEAD > build/signoff-ota.commit
	test -z "$$(git status --porcelain)" || echo "with uncommitted changes" >> build/signoff-ota.commit
	signoff run signoff/ota.toml -v 2>&1 | tee build/signoff-ota.txt
	$(MAKE) --no-print-directory --silent verdict CONFIG=signoff/ota.toml LOG=build/signoff-ota.txt
	$(PYTHON) -m rocksalt.views.datasheet --run build/signoff/ota \
	  --commit "$$(paste -sd ' ' build/signoff-ota.commit)" --command "signoff run signoff/ota.toml -v"

# One closed-loop transient of the oscillator at tt, 27 C, 3.3 V, about 17 minutes on one thread
closed-loop: cells
	mkdir -p build/closed_loop
	sed "s|@PDK_ROOT@|$(PDK_ROOT)|" studies/pierce_closed_loop.sp > build/closed_loop/run.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/closed_loop/
	cd build/closed_loop && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=. ngspice -b run.sp > run.log 2>&1
	$(PYTHON) -m rocksalt.sizing.closed_loop build/closed_loop/pierce_tt.raw --plot doc/pierce_closed_loop.png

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

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).txt; \
	  signoff run $$config -v 2>&1 | tee $$log; \
	  $(MAKE) --no-print-directory --silent verdict CONFIG=$$config LOG=$$log || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN passes for OPEN_CONFIGS alone,
# and every other last line fails, since signoff's exit status is lost in the pipe to tee.
verdict:
	@last=$$(tail -n 1 "$(LOG)" 2>/dev/null); \
	case "$$last" in \
	  "SIGNOFF PASS "*) ;; \
	  "SIGNOFF OPEN "*) \
	    echo "not signed off: $(CONFIG)"; \
	    test -n "$(filter $(CONFIG),$(OPEN_CONFIGS))" || exit 1; \
	    grep "^$(basename $(notdir $(CONFIG))):" signoff/pending || true ;; \
	  *) echo "not signed off: $(CONFIG)"; exit 1 ;; \
	esac

clean:
	rm -rf build
