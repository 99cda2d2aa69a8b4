# Herqua quadrature clock PLL
PYTHON ?= python3
CORNER ?= tt
export SPICE_USERINIT_DIR := $(CURDIR)/benches/spiceinit
export SIGNOFF_CORNER := $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS_OUT ?= /tmp/herqua/crossings/summary.md

LOOP_RUN ?= build/signoff/herqua.sim.loop/spec/loop/tt

.PHONY: all loop lock-plot loop-corners crossings plots tuning tables phase-noise bringup test pytest signoff sim clean

all: loop

# CLOSED LOOP AT ONE CORNER
loop:
	$(PYTHON) benches/loop/loop.py --plot doc/lock_transient.png

# LOCK TRANSIENT FROM A KEPT RUN
# After `make sim BENCH=loop`, redraws doc/lock_transient.png without running the loop again.
lock-plot:
	$(PYTHON) benches/loop/loop.py --replot $(LOOP_RUN) --plot doc/lock_transient.png \
		--label "transistors (schematic), signoff sim on $$(git rev-parse --short HEAD)"

# PLOTS
plots: loop tuning

tuning:
	$(PYTHON) benches/osc/osc.py
	$(PYTHON) benches/osc/plot_tuning.py /tmp/herqua/oscbench/osc-$(CORNER) --out doc/tuning_curves.png --label "$(CORNER), schematic"

# MODEL TABLES AND PHASE NOISE
tables:
	for corner in tt slow fast; do \
		SIGNOFF_CORNER=$$corner $(PYTHON) benches/model/model.py --tables herqua/model/tables/$$corner.json || exit 1; \
	done

phase-noise:
	$(PYTHON) benches/model/plot_noise.py herqua/model/tables/tt.json --out doc/phase_noise.png

# BRING-UP SEQUENCE ON BEHAVIOURAL BLOCKS
bringup:
	$(PYTHON) benches/loop/bringup.py

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim:
	signoff sim signoff/herqua.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# WHOLE TRANSISTOR LOOP AT SLOW AND FAST, OUTSIDE CI
loop-corners:
	SIGNOFF_CORNER=slow $(PYTHON) benches/loop/loop.py --full --plot doc/lock_transient_slow.png
	SIGNOFF_CORNER=fast $(PYTHON) benches/loop/loop.py --full --plot doc/lock_transient_fast.png

# SHORTEST BENCH OF EACH BLOCK AT THE CROSSINGS, OUTSIDE CI
crossings:
	nice -n 5 $(PYTHON) benches/crossings.py --out $(CROSSINGS_OUT)
