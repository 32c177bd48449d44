# every target runs the project's own virtual environment, because a system Python may refuse
# installs outside one (PEP 668); it sees the base interpreter's packages, so nothing installed twice
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest parts pairs extracted signoff sine aperture-plot aperture-erf aperture-bracket model-sweep en-drop crossed bootstrap-stress comparator-timing slips layout picture clean

setup:
	test -x $(VENV)/bin/python3 || python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

# stage 1 draws its three parts (op-amp a, sampler, decision) and joins them
layout: build/layout/stage1.gds

build/layout/stage1.gds: $(wildcard layout/*.py)
	mkdir -p build/layout
	$(KLAYOUT) -r layout/stage1.py

# each drawn part of stage 1 against its own subcircuit (layout/parts.toml); signoff extract
# exits non-zero on a mismatch
parts: build/layout/stage1.gds
	signoff extract layout/parts.toml stage1_sampler stage1_decision

# Magic's extraction of stage 1 and of op-amp A, each rewritten with every transistor's parallel fingers
# as one device of m copies (akimbo_pipe/fingers.py), which the configurations that simulate the drawn
# cells name as their extracted netlists
extracted: build/extracted/stage1_merged.spice build/extracted/opamp_a_merged.spice

build/extracted/%_merged.spice: build/layout/stage1.gds akimbo_pipe/fingers.py
	signoff extract signoff/$*.toml $* --out build/fingers/$*.log --to build/fingers
	mkdir -p build/extracted
	$(PYTHON) -m akimbo_pipe.fingers build/fingers/$*.spice $@

# extracted capacitance of each differential net pair of the decision part, and the largest
# clock coupling to each member
pairs: build/layout/stage1.gds
	signoff extract signoff/stage1.toml stage1 --out build/pairs --to build/pairs
	$(PYTHON) layout/pairs.py build/pairs/stage1.spice

# doc/stage1_layout.png, committed, is written by this target
picture: build/layout/stage1.gds
	$(KLAYOUT) -r layout/picture.py

pytest:
	$(PYTHON) -m pytest -q tests

# each deliberate bug under tests/slips applied to its own copy of the repository, with the tests that
# catch it; outside CI, results in doc/design_notes.rst
slips:
	$(PYTHON) tests/slips/run.py

# the configurations run side by side, so that the drawn cells fill the cores that the
# converter's fault runs leave idle; each log is printed whole once all have ended. The drawn cells'
# configurations run at niceness 5, and the aperture bench's transients at its NICENESS, so that
# the converter's four main records, CI's longest single runs, keep their cores.
signoff: layout extracted
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in adc) niceness=0 ;; *) niceness=5 ;; esac; \
	  ( nice -n $$niceness signoff run $$config >build/logs/$$name.log 2>&1; \
	    echo $$? >build/logs/$$name.status ) & \
	done; \
	wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: pytest parts signoff

# doc/sine_tt.png, committed, is written by this target
sine: extracted
	signoff sim signoff/adc.toml main --corner tt --out build/sine
	$(PYTHON) -m akimbo_pipe.plot_sine build/sine/spec/main/tt/sine_codes.txt doc/sine_tt.png \
	  --title "64-sample sine at -1 dBFS, extracted stage 1, tt"

# doc/aperture_corners.png, committed, is written by this target from the aperture runs that
# signoff run signoff/adc.toml leaves; give another folder as APERTURE_RUNS=...
APERTURE_RUNS ?= build/signoff/adc/spec/aperture
APERTURE_LABEL ?= extracted
aperture-plot:
	$(PYTHON) -m akimbo_pipe.plot_aperture $(APERTURE_RUNS) doc/aperture_corners.png --label $(APERTURE_LABEL)

# aperture runs outside CI: the edge shaped as an error function, and the landings around each
# decision change rerun 5 ps apart, with both figures printed
CORNER ?= ss_cold
aperture-erf:
	signoff sim sweeps/aperture_erf.toml aperture --corner $(CORNER) --samples 0 --out build/aperture_erf/$(CORNER)

aperture-bracket:
	signoff sim sweeps/aperture_bracket.toml aperture --corner $(CORNER) --samples 0 --out build/aperture_bracket/$(CORNER)

# doc/model_sndr.png, committed, is written by this target
model-sweep:
	signoff sim sweeps/model_sweep.toml model_sweep --corner tt --out build/model_sweep
	$(PYTHON) -m akimbo_pipe.plot_model_sweep build/model_sweep/spec/model_sweep/tt/model_sweep.csv doc/model_sndr.png

en-drop:
	signoff sim sweeps/en_drop.toml main --corner tt --samples 0 --out build/en_drop

# signoff sim shortens its summary, so every figure is printed from the runs' logs
bootstrap-stress: extracted
	signoff sim sweeps/bootstrap_stress.toml bootstrap_stress --corner ff_cold,ss_hot -j 2 --samples 0 \
	  --out build/bootstrap_stress
	@for corner in ff_cold ss_hot; do \
	  echo "== $$corner"; \
	  grep -E '^[a-z0-9_]+ = ' build/bootstrap_stress/spec/bootstrap_stress/$$corner/run.log || exit 1; \
	done

# stage 1's residue over a slow ramp as stage 2 holds it, at tt and ss_cold, outside CI
ramp-residue: extracted
	signoff sim sweeps/ramp_residue.toml ramp_residue --corner tt,ss_cold -j 2 --samples 0 --out build/ramp_residue
	@for corner in tt ss_cold; do \
	  echo "== $$corner"; \
	  grep -E '^[a-z0-9_]+ = ' build/ramp_residue/spec/ramp_residue/$$corner/post.log || exit 1; \
	done

# on the extracted stage 1, as signoff/adc.toml names it; add --schematic for the schematic
COMPARATOR_CONFIG ?= sweeps/comparator_timing.toml
comparator-timing: extracted
	signoff sim $(COMPARATOR_CONFIG) comparator --corner tt,ss_hot,ss_cold,ff_cold -j 4 --samples 0 \
	  --out build/comparator_timing
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "== $$corner"; \
	  grep -E '^[a-z0-9_]+ = ' build/comparator_timing/spec/comparator/$$corner/command.log || exit 1; \
	done

# the runs go side by side, CROSSED_JOBS at a time (an aperture run takes up to four cores as they come idle)
CROSSED_JOBS ?= 4
crossed: extracted
	@corners="ss_cold_high ff_hot_low sf_cold_low fs_hot_low ss_hot_bcs ff_cold_wcs"; \
	runs=""; \
	for corner in $$corners; do runs="$$runs aperture/$$corner"; done; \
	for corner in $$corners; do runs="$$runs stability/$$corner startup/$$corner settling/$$corner"; done; \
	runs="$$runs noise/ff_hot_low noise/fs_hot_low noise/ss_hot_bcs"; \
	mkdir -p build/crossed; \
	printf '%s\n' $$runs | xargs -P $(CROSSED_JOBS) -I RUN sh -c \
	  'bench=$${1%/*}; corner=$${1#*/}; folder=build/crossed/$${bench}_$$corner; \
	   signoff sim sweeps/crossed.toml $$bench --corner $$corner --samples 0 --out $$folder >$$folder.log 2>&1; \
	   echo $$? >$$folder.status' sh RUN; \
	echo "crossed corners:"; failed=""; \
	for run in $$runs; do \
	  bench=$${run%/*}; corner=$${run#*/}; name=$${bench}_$$corner; \
	  grep -h '^row ' build/crossed/$$name.log || echo "$$bench at $$corner: no row judged"; \
	  [ "$$(cat build/crossed/$$name.status 2>/dev/null)" = 0 ] || failed="$$failed $$name"; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

clean:
	rm -rf build
