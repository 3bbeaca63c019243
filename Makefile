CONFIG := signoff/coupledpulser.toml
COSIM := build/cosim/coupledpulser_seq.vvp
CORNER ?= tt
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)/python

.PHONY: all cosim test burst sim signoff clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/coupledpulser_seq.sv tb/coupledpulser_seq_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

test: cosim
	$(PYTHON) -m pytest -q tests

# the standard burst at one corner, plotted to doc/burst.png
burst: cosim
	signoff sim $(CONFIG) burst --corner $(CORNER)
	$(PYTHON) -m coupledpulser.plot burst build/signoff/coupledpulser.sim.burst/spec/burst/$(CORNER)/burst.raw doc/burst.png

# one bench at one corner: make sim BENCH=handover CORNER=ss_hot
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: cosim
	signoff run $(CONFIG)

clean:
	rm -rf build
