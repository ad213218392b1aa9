# ==============================================================================
#  Makefile - build, benches and sign-off of gieclk
# ==============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CORNER  ?= tt_0p70v_25c
CONFIG  := signoff/gieclk.toml

.PHONY: all setup build test pytest signoff loop band ilfd-full plots settle-transistors pending clean

all: build

# ------------------------------------------------------------------------------
#  Set-up and build
# ------------------------------------------------------------------------------

setup:
	bash .ci/install

build: $(VENV)/.done build/cosim/mash_cosim.so build/logic_cosim/logic_cosim.so build/model/osc.osdi \
       build/model/osc_edge.osdi build/model/loop_model.osdi build/spread_cosim/spread_cosim.so

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# vlnggen names the library after the first Verilog file it is given.
build/cosim/mash_cosim.so: model/mash_cosim.v rtl/gieclk_mash.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../model/mash_cosim.v ../../rtl/gieclk_mash.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# The whole logic for the logic bench. ngspice takes -I for itself, so the
# include path goes to Verilator as +incdir+.
LOGIC_SOURCES := $(wildcard rtl/*.sv)
build/logic_cosim/logic_cosim.so: model/logic_cosim.v $(LOGIC_SOURCES) rtl/gieclk_cal_table.svh
	rm -rf build/logic_cosim && mkdir -p build/logic_cosim
	cd build/logic_cosim && ngspice vlnggen ../../model/logic_cosim.v +incdir+../../rtl \
		$(addprefix ../../,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $@ || { cat build/logic_cosim/vlnggen.log; exit 1; }

# The divider-domain logic for the model bench's spread run.
SPREAD_SOURCES := rtl/gieclk_divider_domain.sv rtl/gieclk_spread.sv rtl/gieclk_mash.sv rtl/gieclk_sync.sv \
                  rtl/gieclk_clock_gate.sv
build/spread_cosim/spread_cosim.so: model/spread_cosim.v $(SPREAD_SOURCES)
	rm -rf build/spread_cosim && mkdir -p build/spread_cosim
	cd build/spread_cosim && ngspice vlnggen ../../model/spread_cosim.v $(addprefix ../../,$(SPREAD_SOURCES)) \
		> vlnggen.log 2>&1
	test -f $@ || { cat build/spread_cosim/vlnggen.log; exit 1; }

# Written aside and renamed, so that a run holding the old library keeps it.
build/model/%.osdi: model/%.va model/osc_fit.vams
	mkdir -p build/model
	openvaf $< -o $@.new
	mv $@.new $@

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff

pytest: build
	$(PY) -m pytest -q tests

signoff: build pending
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# The loop bench at the corner's own wire loads, its lines shown as it prints
# them. Each row not met is printed with its figure and the pending key it
# stands under, and only a row missed outside signoff/pending fails the target.
LOOP_SIM := build/signoff/gieclk.sim.loop
loop: build
	@rm -rf $(LOOP_SIM) && mkdir -p build
	@signoff sim $(CONFIG) loop --corner $(CORNER) --at wire_scale=1 > build/loop_sim.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && ! ls $(LOOP_SIM)/spec/loop/*/command.log > /dev/null 2>&1; do sleep 1; done; \
	log=$$(ls $(LOOP_SIM)/spec/loop/*/command.log 2>/dev/null | head -n 1); \
	if [ -n "$$log" ]; then tail --pid=$$sim -n +1 -f $$log; fi; \
	wait $$sim; status=$$?; \
	echo "---- signoff sim ----"; cat build/loop_sim.log; \
	[ $$status -eq 0 ] && exit 0; \
	missed=$$(sed -n 's/^row \([a-z0-9_]*\), \(missed\|not measured\).*/\1/p' build/loop_sim.log); \
	[ -n "$$missed" ] || { echo "the loop bench failed with every row met; see its lines above"; exit 1; }; \
	unlisted=0; \
	for row in $$missed; do \
	    key=$$(grep -o "^gieclk:spec:$$row\b" signoff/pending || true); \
	    line=$$(grep "^row $$row," build/loop_sim.log | head -n 1); \
	    if [ -n "$$key" ]; then echo "$$line; pending as $$key"; \
	    else echo "$$line; not in signoff/pending"; unlisted=1; fi; \
	done; \
	exit $$unlisted

# Datasheet plots from a loop bench run folder (default: the last make loop).
LOOP_RUN ?= $(LOOP_SIM)/spec/loop/$(CORNER)_wire_scale_1.0/loop
plots: build
	$(PY) -m gieclk.plots $(LOOP_RUN) doc

# The band bench alone at every corner and both temperature ends, one
# temperature at a time so that two ngspice processes run at once. Every
# corner runs, into a folder of its own, before a missed row fails the target.
BAND_CORNERS ?= tt_0p70v_25c ss_0p665v_125c ff_0p735v_m40c
band: build
	status=0; for corner in $(BAND_CORNERS); do \
	    signoff sim $(CONFIG) band -j 1 --corner $$corner --at temp=-40,125 --out build/signoff/band_$$corner \
	        || status=1; \
	done; exit $$status

# Outside CI: the ilfd bench over every band at both window ends of the
# middle range, with every draw's own lock edges, at one corner. The bench's
# lines are kept in runs/ilfd_full, a failed run's too.
ILFD_FULL_SIM := build/signoff/ilfd_full_$(CORNER)
ilfd-full: build
	@mkdir -p runs/ilfd_full
	signoff sim $(CONFIG) ilfd_full -j 1 --corner $(CORNER) --out $(ILFD_FULL_SIM); status=$$?; \
	cat $(ILFD_FULL_SIM)/spec/ilfd_full/*/command.log > runs/ilfd_full/$(CORNER).txt; exit $$status

# Outside CI: the settling run with every block in transistors, timed.
settle-transistors: build
	signoff sim $(CONFIG) settle_transistors --corner $(CORNER)

# Hand benches run in build/benches, where analog/ is linked so that their
# includes resolve, and leave their tables and logs there.
build/spice/.spiceinit:
	mkdir -p build/spice
	printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/asap7/models/osdi/bsimcmg.osdi\n' "$${PDK_ROOT:-/opt/pdk}" > $@

bench-%: build/spice/.spiceinit
	mkdir -p build/benches && ln -sfn ../../analog build/benches/analog
	cd build/benches && SPICE_USERINIT_DIR=../spice ngspice -b ../../benches/$*.sp > $*.log 2>&1
	tail -n 30 build/benches/$*.log

clean:
	rm -rf build
