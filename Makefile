CONFIG := signoff/coupledpulser.toml
COSIM := build/cosim/coupledpulser_seq.vvp
STAGE_GDS := build/gds/stage.gds
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CROSSING_BENCHES ?= lvlshift_unit deadtime stage_unit holddet
export PYTHONPATH := $(CURDIR)/python

.PHONY: all cosim gds layout-png test burst sim signoff crossings clean

all: cosim gds

cosim: $(COSIM)

$(COSIM): rtl/coupledpulser_seq.sv tb/coupledpulser_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# drawn output stage
gds: $(STAGE_GDS)

$(STAGE_GDS): layout/stage.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/stage.py $@

layout-png: $(STAGE_GDS)
	klayout -zz -r layout/png.py -rd gds=$(STAGE_GDS) -rd png=doc/stage_layout.png

test: cosim
	$(PYTHON) -m pytest -q tests

# the standard burst at one corner, plotted to doc/burst.png
burst: cosim gds
	signoff sim $(CONFIG) burst --corner $(CORNER)
	$(PYTHON) -m coupledpulser.plot burst build/signoff/coupledpulser.sim.burst/spec/burst/$(CORNER)/burst.raw doc/burst.png

# one bench at one corner: make sim BENCH=handover CORNER=ss_hot
sim: cosim gds
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim gds
	signoff run $(CONFIG)
	signoff run signoff/stage.toml

# each block's shortest bench at the crossing corners, outside CI
crossings: cosim gds
	rm -rf build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim tb/crossings.toml $$bench --out build/crossings/$$bench -j 2 || exit 1; \
	done

clean:
	rm -rf build
