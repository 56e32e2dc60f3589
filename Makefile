# kilocoreclock build and tests
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

RTL := rtl/pi_filter.sv rtl/lock_det.sv rtl/dl_servo.sv rtl/band_search.sv rtl/seq.sv rtl/regs.sv rtl/pll_ctrl.sv
LOGIC_TESTS := pi_filter lock_det gears dl_servo pll_ctrl reset
# pll_cosim parameters for Verilator, e.g. -GLSB_PPB=42000; rebuild with make -B model
COSIM_PARAMETERS ?=

.PHONY: all test unit signoff clean logic-tb model model-loop

all: model

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# logic testbenches, Icarus
logic-tb:
	mkdir -p $(BUILD)/tb
	set -e; for name in $(LOGIC_TESTS); do \
		iverilog -g2012 -I tb -o $(BUILD)/tb/$$name.vvp tb/$${name}_tb.sv $(RTL); \
		vvp -n $(BUILD)/tb/$$name.vvp; \
	done

# behavioural loop: pll_ctrl for d_cosim, and the Verilog-A DCO and reference
model: $(BUILD)/model/pll_cosim.so $(BUILD)/model/loop/pll_cosim.so $(BUILD)/model/dco_phase.osdi $(BUILD)/model/ref_clock.osdi

$(BUILD)/model/pll_cosim.so: model/pll_cosim.v $(RTL)
	rm -rf $(BUILD)/model/pll_cosim_obj_dir $@
	mkdir -p $(BUILD)/model
	cd $(BUILD)/model && ngspice -b vlnggen -- -j 2 --top-module pll_cosim $(COSIM_PARAMETERS) \
		$(abspath model/pll_cosim.v $(RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/model/vlnggen.log; exit 1; }

# the logic of the transistor loop: the product's gears and lock detect, at the DCO gain of the
# dco bench (37.4 ppm a fine LSB)
$(BUILD)/model/loop/pll_cosim.so: model/pll_cosim.v $(RTL)
	rm -rf $(BUILD)/model/loop
	mkdir -p $(BUILD)/model/loop
	cd $(BUILD)/model/loop && ngspice -b vlnggen -- -j 2 --top-module pll_cosim -GLSB_PPB=37400 \
		$(abspath model/pll_cosim.v $(RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/model/loop/vlnggen.log; exit 1; }

$(BUILD)/model/%.osdi: model/%.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

model-loop: model
	ngspice -b model/loop.sp > $(BUILD)/model/loop.log 2>&1
	$(PYTHON) model/loop_post.py $(BUILD)/model

signoff: all
	$(SIGNOFF) run signoff/kilocoreclock.toml

test: unit logic-tb signoff

clean:
	rm -rf $(BUILD)

# dl_servo behind the taps bench's search for its start (model/servo_cosim.v), through d_cosim, for benches/taps.py
.PHONY: taps-model
all: taps-model
taps-model: $(BUILD)/model/servo/servo_cosim.so

$(BUILD)/model/servo/servo_cosim.so: model/servo_cosim.v rtl/dl_servo.sv
	rm -rf $(BUILD)/model/servo
	mkdir -p $(BUILD)/model/servo
	cd $(BUILD)/model/servo && ngspice -b vlnggen -- -j 2 --top-module servo_cosim \
		$(abspath model/servo_cosim.v rtl/dl_servo.sv) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/model/servo/vlnggen.log; exit 1; }

# the logic of the hold bench (benches/hold.py): started in gear 1, as where the codes and the
# phase are known to be close, so that a phase step's correction shows within ten cycles
.PHONY: hold-model
all: hold-model
hold-model: $(BUILD)/model/hold/pll_cosim.so

$(BUILD)/model/hold/pll_cosim.so: model/pll_cosim.v $(RTL)
	rm -rf $(BUILD)/model/hold
	mkdir -p $(BUILD)/model/hold
	cd $(BUILD)/model/hold && ngspice -b vlnggen -- -j 2 --top-module pll_cosim -GLSB_PPB=37400 -GFIRST_GEAR=1 \
		$(abspath model/pll_cosim.v $(RTL)) > vlnggen.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/model/hold/vlnggen.log; exit 1; }

# The divider bench alone at every corner, one core a corner (CI runs it in signoff run)
.PHONY: divider hold taps loop-corners crossings
divider: all
	$(SIGNOFF) sim signoff/kilocoreclock.toml divider --corner tt,slow,fast -j 3 --out $(BUILD)/long/divider

# Long runs outside CI, one core a corner; README keeps their last results, failures too
hold: all
	$(SIGNOFF) sim signoff/kilocoreclock.toml hold --corner tt,slow,fast -j 3 --out $(BUILD)/long/hold

taps: all
	$(SIGNOFF) sim benches/long.toml taps --corner tt,slow,fast -j 3 --out $(BUILD)/long/taps

loop-corners: all
	$(SIGNOFF) sim signoff/kilocoreclock.toml loop --corner slow,fast -j 2 --out $(BUILD)/long/loop

# Each block's own bench at the crossed corners of benches/crossings.toml, on the blocks of this
# tree (spec/table.md in the output folder holds every figure); a subset and fewer cores with e.g.
# make crossings CROSSED_BENCHES="pmux pd dldet c2c" CROSSED_JOBS=2
CROSSED := slow_cold,fast_hot,slow_bcs,fast_wcs
CROSSED_BENCHES ?= bias prescaler pd c2c counter accum fcount outbuf dldet pmux dco standby
CROSSED_JOBS ?= 4
crossings: all
	$(SIGNOFF) sim benches/crossings.toml $(CROSSED_BENCHES) \
		--corner $(CROSSED) -j $(CROSSED_JOBS) --out $(BUILD)/crossings

# Plots of doc/ from bench runs, e.g. make plots DCO_RUNS="tt=build/signoff/kilocoreclock/spec/dco/tt"
# LOOP_RUN=build/signoff/kilocoreclock/spec/loop/tt (needs Debian's python3-matplotlib)
.PHONY: plots
plots:
	/usr/bin/python3 doc/plots/tuning_curves.py doc/tuning_curves.png $(DCO_RUNS)
	/usr/bin/python3 doc/plots/lock_transient.py $(LOOP_RUN)/lock_errors.txt doc/lock_transient.png
