# Shiquad build and verification

CONFIGS := signoff/shiquad.toml signoff/loop_core.toml
CORNERS := tt,ss_cold,ff_hot
SIM := signoff sim signoff/shiquad.toml

.PHONY: all system test unit signoff logic corners review crossings layout plot plots dacs ota-drawn clean

# whole-circuit transient at the typical corner
all: system

system:
	$(SIM) system --corner tt
	@grep -h -E "^(bp|lp|hp|bs|ap) gain" build/signoff/shiquad.sim.system/spec/system/tt/run.log

# unit tests, then the whole sign-off on every configuration
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# control-logic bench and reset test in Icarus, logs under build/logic
logic:
	tclsh tools/logic.tcl build/logic

# code DAC netlists from their generator
dacs:
	tclsh tools/gen_dacs.tcl

# every bench at every corner, recorded under runs/
corners:
	mkdir -p runs
	$(SIM) bp bs thd noise stab modes trim tune startup ota dac offset decoder --corner $(CORNERS) | tee runs/corners.txt

# the runs that cover the findings of the plan's design review
review:
	mkdir -p runs
	( $(SIM) ota --corner ss_cold ; \
	  $(SIM) ota --corner tt --at vdd=1.62 ; \
	  $(SIM) bs stab noise --corner $(CORNERS) ; \
	  $(SIM) idd --corner tt ) | tee runs/review.txt

# block benches at the crossings: passives against transistors, and supply against process and temperature
crossings:
	mkdir -p runs
	( signoff sim crossings/crossings.toml ota dac decoder loop startup bp tune --corner ss_lowrc,ff_highrc,ff_hot_lowv ; \
	  $(SIM) ota dac decoder loop startup bp --corner ss_cold --at vdd=1.98 ) | tee runs/crossings.txt

# loop_core drawn by the Magic script, GDS under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -f build/layout/loop_core.gds
	mkdir -p build/layout
	$(MAGIC) layout/loop_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/loop_core.gds || { echo "layout: no build/layout/loop_core.gds"; exit 1; }
	@echo "layout: wrote build/layout/loop_core.gds"

# layout picture for the docs, through KLayout's Python module
PYTHON_EXE ?= python3

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/loop_core.gds doc/loop_core.png

# datasheet plots under doc/ from simulations at tt, ss_cold and ff_hot (needs gnuplot)
plots: plot
	tclsh tools/plots.tcl

# the OTA's phase from its extracted layout, against the schematic
ota-drawn: layout
	mkdir -p runs
	( signoff sim crossings/ota_drawn.toml ota_phase --corner tt,ss_cold,ff_hot ; \
	  signoff sim crossings/ota_drawn.toml ota_phase --corner tt,ss_cold,ff_hot --schematic ) | tee runs/ota_drawn.txt

clean:
	rm -rf build
