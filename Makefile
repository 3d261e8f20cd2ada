# nilnotchkit

PYTHON_BASE ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# run from the checkout, so that a planted patch in a copy of the project is the code that runs
RUN := PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PY)

.PHONY: all env gds check-arrays check-rings check-rules benches study optimise doc compare signoff signoff-primitives signoff-notch mc corners test clean

all: signoff

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

env: $(VENV)/.done

gds: env
	$(RUN) -m nilnotchkit.cli build

# the generated bench decks, committed in benches/
benches: env
	$(RUN) -m nilnotchkit.cli benches

# the scaling and noise studies and the generated decks into build/, which signoff
# compares with the committed ones
study: env
	$(RUN) -m nilnotchkit.cli benches --out build/benches
	$(RUN) -m nilnotchkit.cli scaling --doc build/doc/scaling.md
	$(RUN) -m nilnotchkit.cli noise --doc build/doc/noise.md

# the OTA and notch pages' tables come from signoff sim on the netlists that gds writes
doc: gds
	$(RUN) -m nilnotchkit.cli scaling --doc doc/scaling.md
	$(RUN) -m nilnotchkit.cli noise --doc doc/noise.md
	$(RUN) -m nilnotchkit.cli ota-doc
	$(RUN) -m nilnotchkit.cli notch-doc

# outside CI: every notch bench on both output stages of the OTA at the seven corners,
# each on a copy of the design point in build/variants, and the comparison in doc/ota.md
compare: gds
	$(RUN) -m nilnotchkit.cli compare --jobs $(JOBS)

# outside CI: the Optuna study of y1, y2 and the OTA's bias currents (Step 2, part (c)),
# from scratch; it writes design/notch.toml from design/hand.toml, build/optimise/study.json
# and doc/optimise.md
optimise: env
	$(RUN) -m nilnotchkit.optimise --jobs $(JOBS)
	$(RUN) -m nilnotchkit.optimise report

signoff: signoff-primitives signoff-notch

# each array's border of dummies and its capacitors' centroids, read from the GDS
check-arrays: gds
	$(RUN) -m nilnotchkit.checks.arrays build/gds/resarray_*.gds build/gds/caparray_*.gds

# every primitive's devices in closed rings of their kind, from the GDS
check-rings: gds
	$(RUN) -m nilnotchkit.checks.guardring signoff/primitives.toml

# each primitive's margins to the kit's LU.b and wide-metal spacing rules
check-rules: gds
	$(RUN) -m nilnotchkit.checks.rules signoff/primitives.toml

signoff-primitives: gds check-arrays check-rings check-rules
	signoff run signoff/primitives.toml

signoff-notch: gds study
	signoff run signoff/notch.toml

# outside CI: 300 mismatch samples of the notch bench at tt; the notch and noise benches
# over the full corner product, each in its long form, and the stress bench over it; and
# the thd decks above full scale at the seven corners, in their long form
JOBS ?= $(shell nproc)

mc: gds
	signoff sim signoff/notch.toml notch --schematic --samples 300 -j $(JOBS) --out build/runs/mc

corners: gds
	$(RUN) -m nilnotchkit.cli corners --out build/corners.toml
	signoff sim build/corners.toml notch noise --schematic --samples 0 -D bench_form=long -j $(JOBS) --out build/runs/corners
	signoff sim build/corners.toml stress --schematic --samples 0 -j $(JOBS) --out build/runs/corners_stress
	signoff sim signoff/notch_spare.toml thd_1p2 thd_1p4 thd_3mhz_1p2 --schematic -D bench_form=long -j $(JOBS) --out build/runs/corners_spare

test: env
	$(RUN) -m pytest -q -n auto --dist worksteal

clean:
	rm -rf build spec
