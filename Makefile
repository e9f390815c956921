PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/moundpump.toml
CORNER ?= tt
SEEDS ?= 20
CONTROL := build/control/control.sp
COSIM := build/control/control_cosim.vvp
GDS := build/layout/doubler.gds
EXTRACTED := build/layout/doubler.extracted.spice
INSTALLED := build/installed.stamp

.PHONY: all rtl gds gmid sim corners mc trim trim-read layout model datasheet test clean

all: rtl

# python packages that the targets import, installed once
$(INSTALLED): pyproject.toml
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test,plot,layout]"
	touch $@

rtl: $(CONTROL) $(COSIM)

$(CONTROL): rtl/control.sv synth/control.tcl moundpump/spice_netlist.py $(INSTALLED)
	mkdir -p build/control
	TMPDIR=/tmp yosys -q -c synth/control.tcl -l build/control/synth.log
	$(PYTHON) -m moundpump.spice_netlist build/control/control.v $@ --ports "CK RSTB ABOVE LOW BASE BOOST RDY"

$(COSIM): rtl/control_cosim.sv rtl/control.sv
	mkdir -p build/control
	iverilog -g2012 -s control_cosim -o $@ rtl/control_cosim.sv rtl/control.sv

gmid: $(INSTALLED)
	$(PYTHON) -m moundpump.gmid

sim: rtl gds
	$(SIGNOFF) sim $(CONFIG) sim --corner $(CORNER) --out build/sim
	$(PYTHON) benches/plot_startup.py build/sim/spec/sim/$(CORNER)/sim.txt build/sim/startup_$(CORNER).png \
	  "whole pump on the extracted doubler, corner $(CORNER), 50 uA into 200 pF (make sim)"
	@echo "plot: build/sim/startup_$(CORNER).png"

corners: rtl gds
	mkdir -p doc/results
	$(SIGNOFF) sim $(CONFIG) sim heavy --corner tt,ss,ff --at vdd=1.1,1.3 | tee doc/results/corners_vdd.txt
	$(SIGNOFF) sim $(CONFIG) sim heavy --corner tt,ss,ff --at temp=-20,85 | tee doc/results/corners_temp.txt

mc: rtl gds
	mkdir -p doc/results
	$(SIGNOFF) sim $(CONFIG) sim --corner tt --samples $(SEEDS) | tee doc/results/mc.txt

trim: rtl gds
	mkdir -p doc/results
	$(SIGNOFF) sim $(CONFIG) trim --corner tt,ss,ff --samples $(SEEDS) | tee doc/results/trim.txt

trim-read: $(INSTALLED)
	@$(PYTHON) -m moundpump.trim --vout "$(VOUT)" --codes "$(CODES)"

gds: $(EXTRACTED)

$(GDS): layout/doubler.py layout/pcells.py cells/doubler.sp $(INSTALLED)
	$(PYTHON) layout/doubler.py $@

$(EXTRACTED): $(GDS) layout/extract.py cells/doubler.sp
	$(PYTHON) layout/extract.py $(GDS) $@

# signoff's lvs refuses the isolbox, so the kit's KLayout LVS stands in (signoff/pending)
layout: gds
	$(PYTHON) layout/lvs.py --tie-ring
	$(PYTHON) layout/picture.py $(GDS) build/layout/doubler_layout.png
	$(SIGNOFF) run signoff/doubler.toml

model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

# every configuration runs even after one fails, so the CPU of all benches is printed before the verdict
test: rtl gds
	$(PYTHON) -m pytest -q
	$(PYTHON) layout/lvs.py --tie-ring
	@status=0; outputs=; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	  outputs="$$outputs build/signoff/$$(basename $$config .toml)"; \
	done; \
	$(PYTHON) benches/cpu_summary.py $$outputs || status=1; \
	exit $$status

clean:
	rm -rf build
