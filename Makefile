CONFIG := signoff/arete_tick.toml
CORNER ?= tt
SIM_DIR = build/signoff/arete_tick.sim.$(1)/spec/$(1)/$(CORNER)

.PHONY: all lock test build signoff bench-% plots clean

all: build test

# typical closed loop on transistors
lock:
	signoff sim $(CONFIG) loop --corner tt

test:
	tclsh tests/all.tcl

build: model-build

signoff: build
	signoff run $(CONFIG)

bench-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

plots: plots/lock_transient.png

plots/lock_transient.png: benches/loop.tcl tcl/measure.tcl tcl/plot_lock.tcl
	signoff sim $(CONFIG) loop --corner tt
	tclsh tcl/plot_lock.tcl $(call SIM_DIR,loop)/wave.txt $@

-include model/model.mk

clean:
	rm -rf build

# phase noise by source at tt, an estimate from .noise and the line's impulse sensitivity
noise-plot: plots/noise_tt.png

plots/noise_tt.png: noise/plot_tt.tcl noise/budget.py noise/budget.tcl noise/plot.py model/fit.tcl
	tclsh noise/plot_tt.tcl $@

# runs kept out of CI, two simulations at a time
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_BENCHES := bias ldo line divider divider_rate pfdcp trickle outswitch

.PHONY: hold crossings crossings-cold loop-n28 loop-reltol loop-ff-hot-high loop-tt

# the closed loop at the low end of N
loop-n28:
	mkdir -p build/loop_n28
	for corner in tt ss ff; do \
	    LOOP_N=28 signoff sim $(CONFIG) loop --corner $$corner --out build/loop_n28/$$corner 2>&1 | tee build/loop_n28/$$corner.log; \
	done

# the closed-loop decks at reltol 1e-3 and 1e-4, for the comparison that sets each corner's
loop-reltol:
	mkdir -p build/loop_reltol
	for reltol in 1e-3 1e-4; do \
	    for corner in tt ss ff; do \
	        for bench in loop step; do \
	            LOOP_RELTOL=$$reltol signoff sim $(CONFIG) $$bench --corner $$corner --out build/loop_reltol/$$bench.$$corner.$$reltol 2>&1 | tee build/loop_reltol/$$bench.$$corner.$$reltol.log; \
	        done; \
	    done; \
	done

# the closed loop at tt with reltol 1e-4 and a 5 ps step, at 1.8 and 1.71 V
loop-tt:
	mkdir -p build/loop_tt
	for corner in tt_fine tt_low; do \
	    signoff sim crossings/loop_tt.toml loop --corner $$corner --out build/loop_tt/$$corner 2>&1 | tee build/loop_tt/$$corner.log; \
	done

hold:
	mkdir -p build/hold
	signoff sim crossings/hold.toml hold --corner ss | tee build/hold/ss.log
	signoff sim crossings/hold.toml hold --corner ff_hot | tee build/hold/ff_hot.log

crossings: $(addprefix crossings-,$(CROSSINGS_BENCHES))

crossings-%:
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) $* -j 2 2>&1 | tee build/crossings/$*.log

# the window opening and the closed loop at the slow cold crossing only
crossings-cold:
	mkdir -p build/crossings
	signoff sim $(CROSSINGS_CONFIG) opening --corner ss_cold --out build/crossings/opening 2>&1 | tee build/crossings/opening.log
	LOOP_N=31 signoff sim $(CROSSINGS_CONFIG) loop --corner ss_cold --out build/crossings/loop 2>&1 | tee build/crossings/loop.log

# the closed loop at N = 28 with fast devices at 1.89 V and 125 C
loop-ff-hot-high:
	mkdir -p build/loop_ff_hot_high
	signoff sim crossings/loop_ff_hot_high.toml loop --corner ff_hot_high --out build/loop_ff_hot_high 2>&1 | tee build/loop_ff_hot_high.log
