PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)

LEAVES := sucra_core sucra_amp23 sucra_bias sucra_clk sucra_divider
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES := trim startup follower noise offset wakeup
SIM_CORNERS := ss_cold tt ff_hot

.PHONY: all netlist sim trim corners mc test layout lvs pex model datasheet sizing sizing-check

all: netlist

# NETLISTS
netlist: $(NETLISTS)

# xschem wants a .xschem folder under HOME, so it gets one of its own.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/xschem/$*.log; exit 1; }

# SIMULATION
sim: netlist
	signoff sim signoff/sucra.toml wakeup --corner tt
	$(PYTHON) -m sucra.plot wakeup build/signoff/sucra.sim.wakeup doc/wakeup_tt.png

trim: netlist
	@case "$(CORNER)" in tt) c=tt;; ss) c=ss_cold;; ff) c=ff_hot;; \
	  *) echo "CORNER is tt, ss or ff"; exit 2;; esac; \
	signoff sim signoff/sucra.toml trim --corner $$c

corners: netlist
	@mkdir -p build/runs
	@status=0; for b in $(BENCHES); do for c in $(SIM_CORNERS); do \
	  echo "== $$b $$c"; signoff sim signoff/sucra.toml $$b --corner $$c || status=1; \
	done; done | tee build/runs/corners.log; exit $$status

mc: netlist
	@mkdir -p build/runs
	signoff sim signoff/sucra.toml offset --corner tt | tee build/runs/mc.log

# SIZING
# The operating points come from the follower bench at every locked corner, through build/sizing.
sizing: netlist
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sucra.characterize --output sucra/operating_points.py
	$(PYTHON) -m sucra.sizing

sizing-check: netlist
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sucra.characterize --output build/sizing/operating_points.py
	diff -u sucra/operating_points.py build/sizing/operating_points.py

# SIGN-OFF
test: netlist
	$(PYTHON) -m pytest -q
	@status=0; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# NOT BUILT YET
layout lvs pex model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1
