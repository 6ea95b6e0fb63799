PROFILE ?= profiles/default.toml
WORKERS ?= $(shell env -u OMP_NUM_THREADS nproc)
PYTHON := .venv/bin/python
JIGAGED := $(PYTHON) -m jigaged
TIMED = /usr/bin/time -f "stage $@: %e s wall"
EXTRACTED := clkinv_8 o2bb2ai_1 mux2i_2 fa_1 ebufn_4 sdfxtp_1
STRESSED := clkinv_8 o2bb2ai_1 mux2i_2 fa_1 ebufn_4 sdfxtp_1
LIBRARY := clkinv_8 o2bb2ai_1 mux2i_2 fa_1 ebufn_4 sdfxtp_1
SAMPLE := clkinv_8 o2bb2ai_1
CORNERS := fresh eol_median eol_high
# a build that outlasts a session keeps its records outside the work tree
RECORDS ?= build/library/records
PATHS_REPORT ?= reports/paths.md
export TMPDIR ?= /tmp
export OMP_NUM_THREADS := 1

.PHONY: all venv extract eta eta-check stress shift age library sample verilog pytest constraint-check three-state-check paths signoff accuracy test bench views clean

all: eta library

venv: .venv/done

.venv/done: requirements.txt
	$(TIMED) sh -c 'python3.11 -m venv .venv && $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt'
	touch $@

extract: venv
	$(TIMED) $(JIGAGED) extract --cells $(EXTRACTED)

eta: extract
	$(TIMED) $(JIGAGED) eta --cells $(EXTRACTED) --workers $(WORKERS) --out reports/eta.csv

# the committed table rebuilt into build/ must equal it field by field
eta-check: extract
	$(TIMED) $(JIGAGED) eta --cells $(EXTRACTED) --workers $(WORKERS) --out build/eta/eta.csv \
		--compare reports/eta.csv --command "make eta-check"

stress: extract
	$(TIMED) $(JIGAGED) stress --profile $(PROFILE) --cells $(STRESSED) --workers $(WORKERS)

shift: stress
	$(TIMED) $(JIGAGED) shift --profile $(PROFILE) --cells $(STRESSED) --corners $(CORNERS) --eta reports/eta.csv

age: shift
	$(TIMED) $(JIGAGED) age --cells $(EXTRACTED) --corners fresh
	$(TIMED) $(JIGAGED) age --cells $(STRESSED) --corners $(filter-out fresh,$(CORNERS))

# every point and search is kept as a record under build/library, so a repeated or interrupted build simulates
# only what changed
library: age
	$(TIMED) $(JIGAGED) characterise --cells $(LIBRARY) --corners $(CORNERS) --profile $(PROFILE) --refine \
		--workers $(WORKERS) --run build/library --records $(RECORDS) --out lib --sample lib/sample \
		--command "make library"

# the sample is written on the kit's axes, which the refined tables of make library contain
sample: age
	$(TIMED) $(JIGAGED) characterise --cells $(SAMPLE) --corners $(CORNERS) --profile $(PROFILE) \
		--workers $(WORKERS) --out build/sample --command "make sample"

# the models are written from the committed fresh library, so they need no simulation
verilog: venv
	$(TIMED) $(JIGAGED) verilog --library lib/jigaged_tt_025C_1v80_fresh.lib --out verilog --command "make verilog"

pytest: age
	$(TIMED) $(PYTHON) -m pytest -q

# every constraint table searched again a third into the interval of its largest midpoint error, within 1 ps
constraint-check: age
	status=0; for corner in $(CORNERS); do \
		/usr/bin/time -f "stage $@ $$corner: %e s wall" $(JIGAGED) check-constraints --corner $$corner \
			--workers $(WORKERS) || status=1; done; exit $$status

# ebufn_4's Z tables simulated again at the index less Z's own capacitance, within the arc bound
three-state-check: age
	status=0; for corner in $(CORNERS); do \
		/usr/bin/time -f "stage $@ $$corner: %e s wall" $(JIGAGED) check-three-state --corner $$corner \
			--workers $(WORKERS) || status=1; done; exit $$status

# whole timed paths of the committed libraries against ngspice, within 10% at every corner
paths: age
	$(TIMED) $(JIGAGED) paths --corners $(CORNERS) --lib lib --workers $(WORKERS) --out build/paths \
		--report $(PATHS_REPORT) --command "make paths"

signoff:
	$(TIMED) signoff run signoff/jigaged.toml

# reports/accuracy.md from the last whole signoff run, named by the commit it ran on
accuracy:
	$(TIMED) $(JIGAGED) accuracy --run "\`signoff run\` on commit $$(git rev-parse --short HEAD) of $$(date -u +%F)" \
		--notes reports/kit_point_note.md

# the committed reports/paths.md is written by make paths alone
test: eta-check sample pytest three-state-check views
	$(MAKE) paths PATHS_REPORT=build/paths/paths.md
	$(MAKE) signoff

# yosys, icarus and opensta on a small design at every corner, from the committed libraries
views: venv
	$(TIMED) $(JIGAGED) views --corners $(CORNERS) --out build/views

bench: age
	$(TIMED) $(JIGAGED) bench

clean:
	rm -rf build
