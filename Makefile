# fluxtally build, tests and sign-off

LEAVES := ft_bias ft_ota ft_comparator ft_bootstrap ft_refswitch ft_caparray ft_phases
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
DRAWN := ft_bootstrap ft_refswitch ft_caparray ft_bias ft_comparator ft_ota
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3

.PHONY: all netlist layout cosim model histogram accuracy sources test conversion signoff plots layout-plots simcost crossings schematics clean

all: netlist layout cosim model

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem exits 0 on some failures, so check that the subcircuit was written. The runs take
# turns through a lock, because parallel runs collide on their temporary folder and TCP port.
build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(HOME)/.xschem
	flock build/netlist/.lock $(XSCHEM) -o $(dir $@) --netlist_filename $(notdir $@) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# Magic exits 0 after a failed command, so check that the GDS was written
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && $(MAGIC) $(CURDIR)/$< </dev/null >$*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout $@"; exit 1; }

cosim: build/cosim/ft_controller

build/cosim/ft_controller: rtl/ft_controller.sv rtl/ft_controller_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# Verilator image of the model under the controller, for code records
MODEL_SOURCES := rtl/ft_controller.sv model/ft_model.sv model/ft_histogram_tb.sv

model: build/model/ft_histogram

build/model/ft_histogram: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary --timing -O3 -Wno-fatal -Wno-lint -Wno-style --top-module ft_histogram_tb \
	  --Mdir build/model/obj -o ../ft_histogram $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
	  || { tail -20 build/model/verilator.log; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

conversion: all
	signoff sim signoff/fluxtally.toml conversion --corner tt

signoff: all
	signoff run signoff/fluxtally.toml

# doc/plots/conversion_tt.png: waveforms of one conversion at tt with vin = 0.5 V, drawn by
# benches/waveforms.py from the bench's raw file; doc/plots/wakeup_ss_cold.png: the bias and OTA
# waking at ss_cold, drawn by benches/wakeup_plot.py from the bench's samples
plots: all
	signoff sim signoff/fluxtally.toml conversion --corner tt --at vin=0.5 --out build/plots/conversion
	signoff sim signoff/fluxtally.toml wakeup --corner ss_cold --out build/plots/wakeup
	@mkdir -p doc/plots
	$(PYTHON) benches/waveforms.py build/plots/conversion/spec/conversion/tt_vin_0.5/conversion/conversion.raw --plot doc/plots/conversion_tt.png
	$(PYTHON) benches/wakeup_plot.py build/plots/wakeup/spec/wakeup/ss_cold/run.log doc/plots/wakeup_ss_cold.png

# The model's histogram test at every corner, with ideal vref and vcm sources and with the
# datasheet's. doc/histogram.rst records the figures with the commit, also when a corner fails,
# and doc/plots/linearity.png draws DNL and INL against code.
CORNERS := tt ss_cold ff_hot

histogram: all
	rm -rf build/histogram
	@mkdir -p build/histogram doc/plots
	status=0; \
	for corner in $(CORNERS); do \
	  signoff sim signoff/fluxtally.toml linearity --corner $$corner --out build/histogram/$$corner \
	    > build/histogram/$$corner.log 2>&1 || status=1; \
	  cat build/histogram/$$corner.log; \
	  cp build/histogram/$$corner/spec/linearity/$$corner/linearity.csv build/histogram/$$corner.csv || status=1; \
	  $(PYTHON) model/sources.py run build/histogram/$$corner/spec/linearity/$$corner/model_parameters.txt \
	    build/histogram/$${corner}_sources.log || status=1; \
	done; \
	$(PYTHON) model/record.py build/histogram doc/histogram.rst $(CORNERS) || status=1; \
	$(PYTHON) benches/histogram.py --plot doc/plots/linearity.png $(CORNERS:%=build/histogram/%.csv) || status=1; \
	exit $$status

# The statics at half their tolerance, and whole conversions at reltol 1e-4 and next to the
# model's transitions, recorded with the commit in doc/accuracy.rst (not a CI gate)
CORES ?= 8

# The model's INL against the source resistance and decoupling of vref and vcm at tt, recorded
# in doc/sources.rst (not a CI gate)
sources: all
	rm -rf build/sources
	signoff sim signoff/fluxtally.toml linearity --corner tt --out build/sources/tt
	$(PYTHON) model/sources.py sweep build/sources/tt/spec/linearity/tt/model_parameters.txt \
	  doc/sources.rst $(CORES)

accuracy: all
	rm -rf build/accuracy
	$(PYTHON) model/accuracy.py build/accuracy doc/accuracy.rst $(CORES)

# doc/plots/CELL_layout.png: the drawn blocks as built
layout-plots: $(DRAWN:%=doc/plots/%_layout.png)

doc/plots/%_layout.png: build/layout/%.gds layout/plot.py
	@mkdir -p $(dir $@)
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# CPU time of each bench at tt, read from its ngspice log (recorded, not a CI gate)
SIMCOST_BENCHES := conversion wakeup powerdown sampling transfer stability refswitch phases
simcost: all
	rm -rf build/simcost
	for bench in $(SIMCOST_BENCHES); do \
	  signoff sim signoff/fluxtally.toml $$bench --corner tt --samples 0 --out build/simcost/fluxtally.$$bench \
	    > build/simcost.$$bench.log 2>&1 || { tail -5 build/simcost.$$bench.log; exit 1; }; \
	done
	signoff sim signoff/ft_frontend.toml sampling --corner tt --out build/simcost/ft_frontend.sampling \
	  > build/simcost.ft_frontend.log 2>&1 || { tail -5 build/simcost.ft_frontend.log; exit 1; }
	$(PYTHON) benches/simcost.py build/simcost

# short benches at the crossings of the ranges (no OTA range or bias bench), run once and recorded in
# doc/crossings.rst (not a CI gate)
crossings: all
	signoff run crossings/crossings.toml -j 8

# regenerate the schematics that are written by a script
schematics:
	for script in xschem/gen_*.py; do $(PYTHON) $$script; done

clean:
	rm -rf build
