# negpump build and benches

XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM     := xschem --rcfile $(XSCHEMRC) -n -s -q -x -o build/netlist --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS      := lvlshift clkgen driver stage passdev erroramp divider pulldown
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/negpump.toml
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.NOTPARALLEL:
.PHONY: all netlist saves tran clockloss check test signoff clean pydeps layout layout-png tran-extracted corners entoggle powerup model-records wells \
        plotdeps plots plot-startup plot-loadstep plot-efficiency plot-loop

all: netlist saves

netlist: $(NETLISTS)

# python packages of the measurement scripts and their tests
pydeps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest

# xschem exits non-zero on unconnected pins but still writes a netlist
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	$(XSCHEM) $< || { rm -f $@; echo "xschem failed on $<"; exit 1; }
	@test -s $@

build/stress/cells.spice: $(NETLISTS)
	@mkdir -p build/stress
	cat $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS))) > $@

# node list for the stress figures, from the flattened top level
saves: pydeps build/stress/saves.inc

build/stress/saves.inc: build/stress/cells.spice spice/pumpcore.spice spice/negpump.spice benches/stress_saves.sp benches/stress.py
	@mkdir -p build/stress
	@rm -f build/stress/listing.txt
	ngspice -n benches/stress_saves.sp < /dev/null > build/stress/listing.log 2>&1 || { cat build/stress/listing.log; exit 1; }
	$(PYTHON) benches/stress.py --listing build/stress/listing.txt --saves > $@.tmp
	mv $@.tmp $@

tran: netlist saves
	signoff sim $(CONFIG) tran --corner tt --at iload=5e-5

# clock loss at 3.6 V, both temperature ends, outside CI: about 7 minutes a run
CLOCKLOSS_TEMPS := -40 125

clockloss: netlist saves
	@for temp in $(CLOCKLOSS_TEMPS); do \
	    dir=build/clockloss/t$$temp; mkdir -p $$dir; \
	    sed -e '1d' -e 's|^\.include \([sb]\)|.include $(CURDIR)/\1|' benches/clockloss.sp > $$dir/body.sp; \
	    { echo "negpump clock loss at tt, 3.6 V, $$temp C"; \
	      echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	      echo ".temp $$temp"; \
	      echo ".param vdd=3.6 vccd=1.95 vref=1.2 iload=0"; \
	      for cell in $(CELLS); do echo ".include $(CURDIR)/build/netlist/$$cell.spice"; done; \
	      echo ".include body.sp"; } > $$dir/run.sp; \
	    (cd $$dir && ngspice -b run.sp > run.log 2>&1) || { tail -20 $$dir/run.log; exit 1; }; \
	    echo "clock loss, tt, 3.6 V, $$temp C:"; grep -E '^[a-z_]+ = ' $$dir/run.log; \
	    $(PYTHON) benches/stress.py --listing $$dir/listing.txt --raw $$dir/stress.raw || exit 1; \
	done

# p-well forward bias of the pump core against a steady pump current at a
# held VPUMP of 1.85 V, tt, 27 C, outside CI: five runs in parallel, about
# 5 minutes
WELLS_LOADS := 50 100 150 200 300

wells: netlist pydeps
	@for load in $(WELLS_LOADS); do \
	    dir=build/wells/i$$load; mkdir -p $$dir; \
	    sed -e '1d' -e 's|^\.include \([sb]\)|.include $(CURDIR)/\1|' benches/wells.sp > $$dir/body.sp; \
	    { echo "negpump pump core at $$load uA, tt, 27 C"; \
	      echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	      echo ".temp 27"; \
	      echo ".param vdd=3.6 iload=$${load}e-6"; \
	      for cell in driver stage; do echo ".include $(CURDIR)/build/netlist/$$cell.spice"; done; \
	      echo ".include body.sp"; } > $$dir/run.sp; \
	    (cd $$dir && ngspice -b run.sp > run.log 2>&1) & \
	done; wait
	@for load in $(WELLS_LOADS); do \
	    dir=build/wells/i$$load; \
	    grep -q '^vout_v ' $$dir/run.log || { tail -20 $$dir/run.log; exit 1; }; \
	    echo "pump current $$load uA:"; grep -E '^vout_v ' $$dir/run.log; \
	    $(PYTHON) benches/stress.py --listing $$dir/listing.txt --raw $$dir/stress.raw | grep forward_v || exit 1; \
	done

# pump core layout: drawing, LVS reference without the estimated loads and
# well diodes, capacitance extraction with the well diodes put back
layout: netlist
	@mkdir -p build/layout
	$(MAGIC) layout/pumpcore.tcl > build/layout/draw.log 2>&1 || { tail -20 build/layout/draw.log; exit 1; }
	$(PYTHON) layout/lvs_reference.py
	$(MAGIC) layout/pex.tcl > build/layout/pex.log 2>&1 || { tail -20 build/layout/pex.log; exit 1; }
	$(PYTHON) layout/extracted.py

# corners beyond the specification's three, outside CI: slow and hot, fast and
# cold, and passives against transistors, each at 50 uA; results in doc/corners.rst
CORNERS_EXTRA := slow_hot fast_cold ss_passives_high ff_passives_low

corners: netlist saves
	@for corner in $(CORNERS_EXTRA); do \
	    signoff sim signoff/corners.toml tran --corner $$corner --at iload=5e-5 > build/corners_$$corner.log 2>&1; \
	    cat build/corners_$$corner.log; \
	    if grep -q -e 'not measured' -e 'SIGNOFF ERROR' build/corners_$$corner.log; then exit 1; fi; \
	done

# EN toggled every 20 us at 3.6 V, tt, 50 uA, outside CI: about 15 minutes
entoggle: netlist saves
	signoff sim signoff/corners.toml entoggle --corner tt_high --at iload=5e-5

# power-up with EN held 10 us past VDD reaching 2.5 V, outside CI: tt and ss
# at 3.6 V, 0 and 50 uA, four runs in parallel, about 8 minutes
POWERUP_CORNERS := tt_high ss_cold_high

powerup: netlist saves
	@for corner in $(POWERUP_CORNERS); do \
	    signoff sim signoff/corners.toml powerup -j 2 --corner $$corner --at iload=0,5e-5 \
	        --out build/powerup/$$corner > build/powerup_$$corner.log 2>&1 & \
	done; wait
	@for corner in $(POWERUP_CORNERS); do \
	    cat build/powerup_$$corner.log; \
	    if grep -q 'SIGNOFF ERROR' build/powerup_$$corner.log; then exit 1; fi; \
	done

# long records of the real-number model: 2 ms of EN toggled at random from a
# fixed seed, and VDD ramped from 2.5 to 3.6 V over 1 ms
model-records:
	$(PYTHON) model/records.py entoggle --out build/model_records
	$(PYTHON) model/records.py vddramp --out build/model_records

# tran at tt on the extracted core with its well diodes, outside CI: about 8 minutes
tran-extracted: netlist layout
	bash benches/tran_extracted.sh

# doc/pumpcore_layout.png, committed; needs the klayout module of $(PYTHON_EXE)
layout-png: layout
	$(PYTHON_EXE) layout/png.py

# datasheet plots, outside CI: runs under build/plots, pictures committed in doc/.
# signoff sim exits 1 whenever a row is missed, so its exit is ignored and
# doc/plots.py fails instead on any figure or file that a run did not leave
PLOTS_SIM      := signoff sim $(CONFIG)
EFFICIENCY_VDD := 2.5,2.8,3.1,3.3,3.6

plotdeps: pydeps
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib

plots: plot-startup plot-loadstep plot-efficiency plot-loop layout-png

# temp is pinned because a row at 3.6 V adds both temperature ends to every point
plot-startup: netlist saves plotdeps
	-$(PLOTS_SIM) tran -j 1 --corner tt --at vdd=3.3 --at iload=5e-5 --at temp=27 --out build/plots/startup
	$(PYTHON) doc/plots.py startup

plot-loadstep: netlist saves plotdeps
	-$(PLOTS_SIM) loadstep -j 1 --corner tt --at vdd=3.3 --at temp=27 --out build/plots/loadstep
	$(PYTHON) doc/plots.py loadstep

# 15 tran runs of 3 to 6 minutes
plot-efficiency: netlist saves plotdeps
	-$(PLOTS_SIM) tran -j 3 --corner tt --at vdd=$(EFFICIENCY_VDD) --at iload=5e-5 --at temp=27 --out build/plots/efficiency/tt
	-$(PLOTS_SIM) tran -j 3 --corner ss_cold --at vdd=$(EFFICIENCY_VDD) --at iload=5e-5 --at temp=-40 --out build/plots/efficiency/ss_cold
	-$(PLOTS_SIM) tran -j 3 --corner ff_hot --at vdd=$(EFFICIENCY_VDD) --at iload=5e-5 --at temp=125 --out build/plots/efficiency/ff_hot
	$(PYTHON) doc/plots.py efficiency

plot-loop: netlist saves plotdeps
	-$(PLOTS_SIM) loop -j 2 --corner tt --at iload=0,5e-5 --out build/plots/loop/tt
	-$(PLOTS_SIM) loop -j 2 --corner ss_cold --at iload=0,5e-5 --out build/plots/loop/ss_cold
	-$(PLOTS_SIM) loop -j 2 --corner ff_hot --at iload=0,5e-5 --out build/plots/loop/ff_hot
	$(PYTHON) doc/plots.py loop

test: pydeps
	$(PYTHON) -m pytest -q tests

check: netlist saves test layout
	signoff run signoff/pumpcore.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
