CONFIG := signoff/coupledpulser.toml
COSIM := build/cosim/coupledpulser_seq.vvp
BLOCKS := stage lvlshift gatedrv holddet
GDS := $(BLOCKS:%=build/gds/%.gds)
OSDI := build/model/coupledpulser.osdi
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSING_BENCHES ?= lvlshift_unit gatedrv_unit deadtime stage_unit holddet
export PYTHONPATH := $(CURDIR)/python

.PHONY: all cosim gds osdi layout-png test burst sim signoff crossings datasheet clean

all: cosim gds osdi

cosim: $(COSIM)

$(COSIM): rtl/coupledpulser_seq.sv tb/coupledpulser_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# verilog-a model
osdi: $(OSDI)

$(OSDI): model/coupledpulser.va
	mkdir -p $(dir $@)
	openvaf -o $@ $<

# drawn blocks
gds: $(GDS)

build/gds/%.gds: layout/%.py layout/primitives.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/$*.py $@

layout-png: $(GDS)
	for block in $(BLOCKS); do \
	  klayout -zz -r layout/png.py -rd gds=build/gds/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

test: cosim osdi
	$(PYTHON) -m pytest -q tests

# the standard burst at one corner, plotted to doc/burst.png
burst: cosim gds
	signoff sim $(CONFIG) burst --corner $(CORNER)
	$(PYTHON) -m coupledpulser.plot burst build/signoff/coupledpulser.sim.burst/spec/burst/$(CORNER)/burst.raw doc/burst.png

# one bench at one corner: make sim BENCH=handover CORNER=ss_hot
sim: cosim gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim gds osdi
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# each block's shortest bench at the crossing corners, outside CI
crossings: cosim gds
	rm -rf build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim tb/crossings.toml $$bench --out build/crossings/$$bench -j 2 || exit 1; \
	done

# characteristics tables of the datasheet from a whole signoff run: make datasheet LABEL="the CI run of commit abc1234"
datasheet:
	test -n "$(LABEL)" || { echo "LABEL must name the run"; exit 1; }
	$(PYTHON) -m coupledpulser.datasheet build/signoff/coupledpulser doc/characteristics.rst --label "$(LABEL)"

clean:
	rm -rf build

# datasheet plots from runs of the sign-off configuration, into doc/
PLOTS := build/plots
PLOT_RAMP_ORDER ?= 2
TRANSITION_RAWS = $(foreach corner,$(1),$(PLOTS)/transitions/spec/transitions/$(corner)/transitions.raw)

.PHONY: plots
plots: cosim gds
	rm -rf $(PLOTS)
	signoff sim $(CONFIG) transitions --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out $(PLOTS)/transitions -j 2
	signoff sim $(CONFIG) wake --corner tt --out $(PLOTS)/wake
	signoff sim $(CONFIG) ramps --corner tt --at ramp_order=$(PLOT_RAMP_ORDER) --out $(PLOTS)/ramps
	$(PYTHON) -m coupledpulser.plot transitions $(call TRANSITION_RAWS,tt ss_hot ff_cold) doc/transitions.png
	$(PYTHON) -m coupledpulser.plot energy $(call TRANSITION_RAWS,tt ss_cold ss_hot ff_cold ff_hot) doc/energy.png
	$(PYTHON) -m coupledpulser.plot wake $(PLOTS)/wake/spec/wake/tt/wake.raw doc/wake.png
	$(PYTHON) -m coupledpulser.plot ramp $(PLOTS)/ramps/spec/ramps/tt_ramp_order_$(PLOT_RAMP_ORDER).0/ramps.raw doc/ramp.png

# dead time and transitions with vdd5 at 3.5 V, where ready18 can already let the sequencer run, outside CI
PARTIAL_RAIL := build/partial_rail

.PHONY: partial-rail
partial-rail: cosim gds
	rm -rf $(PARTIAL_RAIL)
	signoff sim $(CONFIG) deadtime --corner tt,ss_cold,ff_hot --at vdd=3.5 --out $(PARTIAL_RAIL)/deadtime -j 2
	signoff sim $(CONFIG) transitions --corner ss_cold,ss_hot --at vdd=3.5 --out $(PARTIAL_RAIL)/transitions -j 2

# 100 us supply ramps, every order at ss_cold and ff_hot, outside CI
.PHONY: ramps-long
ramps-long: cosim gds
	rm -rf build/ramps_long
	signoff sim tb/records.toml ramps_long --out build/ramps_long -j 2

# records on the fitted model, outside CI: a burst of 64 symbols, and power against period into doc/power_period.png
.PHONY: model-burst
model-burst: osdi gds
	rm -rf build/model_burst
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_burst/fit
	$(PYTHON) -m coupledpulser.model burst build/model_burst/fit/spec/model/$(CORNER) build/model_burst

.PHONY: model-sweep
model-sweep: osdi gds
	rm -rf build/model_sweep
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model_sweep/fit
	signoff sim $(CONFIG) transitions --corner $(CORNER) --out build/model_sweep/transitions
	$(PYTHON) -m coupledpulser.model sweep build/model_sweep/fit/spec/model/$(CORNER) \
	  build/model_sweep/transitions/spec/transitions/$(CORNER)/post.log build/model_sweep doc/power_period.png
