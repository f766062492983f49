# Shiquad build and verification

CONFIGS := signoff/shiquad.toml signoff/loop_core.toml
CORNERS := tt,ss_cold,ff_hot
SIM := signoff sim signoff/shiquad.toml

.PHONY: all system test unit signoff logic corners dr review crossings settle layout mim plot plots dacs ota-drawn model flow gates clean

LAYOUT := build/layout/loop_core.gds
MODEL := build/model/shiquad.osdi

# whole-circuit transient at the typical corner, codes loaded by the routed logic
all: system

system: $(LAYOUT)
	$(SIM) system --corner tt
	@grep -h -E "^(bp|lp|hp|bs|ap) |^codes at" build/signoff/shiquad.sim.system/spec/system/tt/run.log

# unit tests, then the whole sign-off on every configuration
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: $(LAYOUT) $(MODEL)
	@status=0; for config in $(CONFIGS); do \
	  signoff run -v $$config || status=1; \
	done; exit $$status

# Verilog-A model, compiled by OpenVAF; the model bench compiles its own copy in its run folder
model $(MODEL): model/shiquad.va
	mkdir -p build/model
	openvaf model/shiquad.va -o $(MODEL)

# control-logic bench and reset test in Icarus, logs under build/logic
logic:
	tclsh tools/logic.tcl build/logic

# code DAC netlists from their generator
dacs:
	tclsh tools/gen_dacs.tcl

# control logic through the OpenROAD flow, timed at its slow and fast corners
flow:
	tclsh tools/flow.tcl build/flow

# gate netlist of the routed control logic for SPICE, after make flow
gates:
	tclsh tools/gates.tcl build/flow/results/sky130hd/shiquad_ctrl/base/6_final.v cells/shiquad_ctrl_gates.spice

# every bench at every corner, recorded under runs/
corners: $(LAYOUT)
	mkdir -p runs
	$(SIM) bp bs thd noise stab modes gains trim tune startup ota dac offset decoder --corner $(CORNERS) | tee runs/corners.txt

# dynamic range and figure of merit at the three corners, which no row gates
dr: $(LAYOUT)
	mkdir -p runs
	$(SIM) dr --corner $(CORNERS) | tee runs/dr.txt

# the runs that cover the findings of the plan's design review
review: $(LAYOUT)
	mkdir -p runs
	( $(SIM) ota --corner ss_cold ; \
	  $(SIM) ota --corner tt --at vdd=1.62 ; \
	  $(SIM) bs stab noise --corner $(CORNERS) ; \
	  $(SIM) idd --corner tt ) | tee runs/review.txt

# block benches at the crossings: passives against transistors, and supply against process and temperature
crossings: $(LAYOUT)
	mkdir -p runs
	( signoff sim crossings/crossings.toml ota dac decoder loop startup bp tune --corner ss_lowrc,ff_highrc,ff_hot_lowv ; \
	  $(SIM) ota dac decoder loop startup bp --corner ss_cold --at vdd=1.98 ) | tee runs/crossings.txt

# tone settling after f0, Q, gain and mode steps, one corner at a time with its run time
# The summary line of signoff sim is cut short, so every step's figures are copied from the run's log.
settle: $(LAYOUT)
	mkdir -p runs
	@rm -f runs/settle.txt; \
	for corner in tt ss_cold ff_hot; do \
	  start=$$(date +%s); \
	  { $(SIM) settle --corner $$corner -j 1 --out build/signoff/settle.$$corner || echo "settle $$corner: signoff sim failed"; } 2>&1 | tee -a runs/settle.txt; \
	  echo "settle $$corner: run time $$(( $$(date +%s) - start )) s" | tee -a runs/settle.txt; \
	  grep -E "^(tone|settle)_" build/signoff/settle.$$corner/spec/settle/$$corner/run.log | sed "s/^/settle $$corner: /" | tee -a runs/settle.txt; \
	done
	@test "$$(grep -c ': settle_us = ' runs/settle.txt)" -eq 3 || { echo "settle: a corner printed no settle_us"; exit 1; }

# loop_core drawn by the Magic script, GDS under build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the sign-off and the whole-filter benches draw the layout when it is missing; make layout draws it again
$(LAYOUT): layout/loop_core.tcl
	$(MAKE) layout

layout:
	rm -f build/layout/loop_core.gds
	mkdir -p build/layout
	$(MAGIC) layout/loop_core.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/loop_core.gds || { echo "layout: no build/layout/loop_core.gds"; exit 1; }
	@echo "layout: wrote build/layout/loop_core.gds"

# one MIM unit extracted alone, and the f0 of the extracted loop against its schematic
mim: $(LAYOUT)
	rm -f build/mim/mim_unit.spice
	mkdir -p build/mim runs
	$(MAGIC) layout/mim_unit.tcl < /dev/null > build/mim/magic.log 2>&1 || { tail -20 build/mim/magic.log; exit 1; }
	@test -s build/mim/mim_unit.spice || { echo "mim: no build/mim/mim_unit.spice"; exit 1; }
	@echo "Written by make mim from layout/mim_unit.tcl and tools/mim_report.tcl" > runs/mim_unit.txt
	$(SIM) bp --corner tt --samples 0 -j 1 --out build/signoff/mim.extracted | tee -a runs/mim_unit.txt
	$(SIM) bp --corner tt --samples 0 -j 1 --schematic --out build/signoff/mim.schematic | tee -a runs/mim_unit.txt
	tclsh tools/mim_report.tcl build/mim/mim_unit.spice build/signoff/mim.extracted build/signoff/mim.schematic > build/mim/report.txt
	@cat build/mim/report.txt | tee -a runs/mim_unit.txt

# layout picture for the docs, through KLayout's Python module
PYTHON_EXE ?= python3

plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/loop_core.gds doc/loop_core.png

# datasheet plots under doc/ from simulations at tt, ss_cold and ff_hot (needs gnuplot)
plots: plot
	tclsh tools/plots.tcl

# the OTA's phase from its extracted layout, against the schematic
ota-drawn: $(LAYOUT)
	mkdir -p runs
	( signoff sim crossings/ota_drawn.toml ota_phase --corner tt,ss_cold,ff_hot ; \
	  signoff sim crossings/ota_drawn.toml ota_phase --corner tt,ss_cold,ff_hot --schematic ) | tee runs/ota_drawn.txt

clean:
	rm -rf build
