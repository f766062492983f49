# Shiquad build and verification

CONFIGS := signoff/shiquad.toml
CORNERS := tt,ss_cold,ff_hot
SIM := signoff sim signoff/shiquad.toml

.PHONY: all system test unit signoff corners review crossings dacs clean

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

# code DAC netlists from their generator
dacs:
	tclsh tools/gen_dacs.tcl

# every bench at every corner, recorded under runs/
corners:
	mkdir -p runs
	$(SIM) bp bs thd noise stab modes trim tune startup ota --corner $(CORNERS) | tee runs/corners.txt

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
	( signoff sim crossings/crossings.toml ota dac decoder loop startup bp --corner ss_lowrc,ff_highrc ; \
	  $(SIM) ota dac decoder loop startup bp --corner ss_cold --at vdd=1.98 ; \
	  $(SIM) ota dac decoder loop startup bp --corner ff_hot --at vdd=1.62 ) | tee runs/crossings.txt

clean:
	rm -rf build
