# Herqua quadrature clock PLL
# The Python packages live in a venv of the repository's own, so that an externally managed system Python is left
# alone. Its bin folder comes first on PATH, so the benches that signoff starts as python3 find them too.
VENV := $(CURDIR)/.venv
PYTHON := $(VENV)/bin/python
export PATH := $(VENV)/bin:$(PATH)
CORNER ?= tt
export SPICE_USERINIT_DIR := $(CURDIR)/benches/spiceinit
export SIGNOFF_CORNER := $(CORNER)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS_OUT ?= /tmp/herqua/crossings/summary.md

LOOP_RUN ?= build/signoff/herqua.sim.loop/spec/loop/tt
IQ_RUN ?= build/signoff/herqua.sim.iq/spec/iq

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all help setup loop lock-plot loop-corners crossings pump iq-contributors outbuf-skew plots tuning tables phase-noise bringup flow power area layout widespace extracted layout-plot test pytest signoff sim clean

all: loop

help:
	@echo "make             Python packages, then the closed loop at CORNER (default tt) with doc/lock_transient.png"
	@echo "make test        unit tests and the whole sign-off (CI runs this)"
	@echo "make pytest      unit tests only"
	@echo "make signoff     sign-off of every configuration in signoff/"
	@echo "make sim BENCH=name [CORNER=tt]   one sign-off bench at one corner"
	@echo "make setup       the venv in .venv from requirements.txt"
	@echo "make layout | extracted | layout-plot   the drawn bank, its extraction and its picture"
	@echo "make widespace   the bank's space beside wide metal lines, inside a shape too (make test runs it)"
	@echo "make tuning | tables | phase-noise | lock-plot | plots   tuning curves, model tables and plots"
	@echo "make power | area | flow | bringup   datasheet figures, routed logic and the bring-up sequence"
	@echo "make loop-corners | pump | crossings | outbuf-skew | iq-contributors   longer runs outside CI"
	@echo "make clean       remove build/"

# PYTHON PACKAGES
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV) || { echo "python3 -m venv failed; on Debian install python3-venv"; exit 1; }
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# CLOSED LOOP AT ONE CORNER
loop: extracted | setup
	$(PYTHON) benches/loop/loop.py --plot doc/lock_transient.png \
		--label "transistors with extracted banks, loop.py on $$(git rev-parse --short HEAD)"

# LOCK TRANSIENT FROM A KEPT RUN
# After `make sim BENCH=loop`, redraws doc/lock_transient.png without running the loop again.
lock-plot: | setup
	$(PYTHON) benches/loop/loop.py --replot $(LOOP_RUN) --plot doc/lock_transient.png \
		--label "transistors with extracted banks, signoff sim on $$(git rev-parse --short HEAD)"

# PLOTS
plots: loop tuning

tuning: extracted | setup
	$(PYTHON) benches/osc/osc.py
	$(PYTHON) benches/osc/plot_tuning.py /tmp/herqua/oscbench/osc-$(CORNER) --out doc/tuning_curves.png --label "$(CORNER), schematic cells with extracted banks, osc.py on $$(git rev-parse --short HEAD)"

# MODEL TABLES AND PHASE NOISE
tables: extracted | setup
	for corner in tt slow fast; do \
		SIGNOFF_CORNER=$$corner $(PYTHON) benches/model/model.py --tables herqua/model/tables/$$corner.json || exit 1; \
	done

phase-noise: | setup
	$(PYTHON) benches/model/plot_noise.py herqua/model/tables/tt.json --out doc/phase_noise.png

# BRING-UP SEQUENCE ON BEHAVIOURAL BLOCKS
bringup: extracted | setup
	$(PYTHON) benches/loop/bringup.py

# ROUTED LOGIC FROM THE STOCK FLOW
flow: | setup
	$(PYTHON) benches/flow/flow.py

# POWER BY BLOCK AND AREA ESTIMATE, FOR THE DATASHEET
power: extracted | setup
	$(PYTHON) benches/power/power.py

area: layout | setup
	$(PYTHON) benches/area/estimate.py

# BANK LAYOUT
# Magic writes the GDS from the script; a script that stops early leaves no GDS, so make fails.
layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.tcl layout/extblock.py | setup
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bank.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@

# The kit's deck measures the wide-line space rules (M1.e, M1.f, Mn.e, Mn.f) only between separate
# shapes; this measures them inside a shape as well.
widespace: layout | setup
	$(PYTHON) layout/widespace.py build/layout/bank.gds

# Benches run outside sign-off simulate the drawn bank as signoff does, from its extraction.
extracted: build/extracted/bank.spice

build/extracted/bank.spice: build/layout/bank.gds cells/bank.sp
	signoff extract signoff/bank.toml bank

layout-plot: layout | setup
	$(PYTHON) layout/plot.py build/layout/bank.gds --out doc/bank_layout.png

# TESTS AND SIGN-OFF
test: pytest widespace signoff

pytest: | setup
	$(PYTHON) -m pytest -q tests

signoff: extracted | setup
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

sim: | setup
	@test -n "$(BENCH)" || { echo "make sim needs BENCH, a bench of signoff/herqua.toml, as in make sim BENCH=loop"; exit 1; }
	signoff sim signoff/herqua.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# WHOLE TRANSISTOR LOOP AT SLOW AND FAST, OUTSIDE CI
# At slow the loop is still settling 0.2 us after release, so that run takes 0.4 us, as the settling run does.
loop-corners: extracted | setup
	SIGNOFF_CORNER=slow $(PYTHON) benches/loop/loop.py --full --run-us 0.4 --plot doc/lock_transient_slow.png \
		--label "transistors with extracted banks, make loop-corners on $$(git rev-parse --short HEAD)"
	SIGNOFF_CORNER=fast $(PYTHON) benches/loop/loop.py --full --plot doc/lock_transient_fast.png \
		--label "transistors with extracted banks, make loop-corners on $$(git rev-parse --short HEAD)"

# PUMP ALONE AT TT, SLOW AND FAST, OUTSIDE CI
# Static currents and dump offset, hold and its release, both amplifier loops broken for .ac, and the
# net-charge null with the detector. PUMP_CORNERS takes crossing names too.
PUMP_CORNERS ?= tt slow fast
pump: | setup
	cd benches/pump && $(PYTHON) static.py $(PUMP_CORNERS)
	cd benches/pump && $(PYTHON) hold.py $(PUMP_CORNERS)
	cd benches/pump && $(PYTHON) buffer_loop.py $(PUMP_CORNERS)
	cd benches/pump && $(PYTHON) null.py $(PUMP_CORNERS)

# SHORTEST BENCH OF EACH BLOCK AT THE CROSSINGS, OUTSIDE CI
crossings: extracted | setup
	nice -n 5 $(PYTHON) benches/crossings.py --out $(CROSSINGS_OUT)

# I/Q ERROR CONTRIBUTORS OF ONE MISMATCH SAMPLE, OUTSIDE CI
# The I and Q output buffers alone from two tank models a quarter period apart, 20 mismatch seeds at tt and the
# edges, swing, input capacitance and peak Vce at each corner.
outbuf-skew: | setup
	$(PYTHON) benches/outbuf/outbuf.py

# After `signoff sim signoff/herqua.toml iq --samples 10`, reruns the worst sample kept in IQ_RUN (or the one
# sample that IQ_RUN names) with one mismatch group at a time and writes doc/iq_contributors.md.
iq-contributors: | setup
	$(PYTHON) benches/iq/contributors.py $(IQ_RUN) --out doc/iq_contributors.md
