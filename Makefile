PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SHELL := /bin/bash
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)

LEAVES := sucra_core sucra_amp23 sucra_bias sucra_clk sucra_divider sucra_rrl
# A leaf is drawn once it has a script in layout/.
DRAWN := $(filter-out drawing,$(basename $(notdir $(wildcard layout/*.tcl))))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BENCHES := trim startup follower noise offset offset_long_gap wakeup wakeup_negative wakeup_ramp psrr
SIM_CORNERS := ss_cold tt ff_hot
CROSSINGS := sf,fs,ff_hot_low,ss_cold_high,ss_hot_low,ss_cold_passives_low,ff_hot_passives_high
SAMPLES ?= 10
JOBS ?= $(shell nproc)

.PHONY: all netlist sim trim corners mc crossings wakeup-curve test layout lvs pex antenna antenna-check model datasheet sizing \
  sizing-check layout-png psrr-tone held-state thd model-fault couplings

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
sim: netlist layout
	signoff sim signoff/sucra.toml wakeup --corner tt --samples 0
	$(PYTHON) -m sucra.plot wakeup build/signoff/sucra.sim.wakeup doc/wakeup_tt.png

trim: netlist
	@case "$(CORNER)" in tt) c=tt;; ss) c=ss_cold;; ff) c=ff_hot;; \
	  *) echo "CORNER is tt, ss or ff"; exit 2;; esac; \
	signoff sim signoff/sucra.toml trim --corner $$c

corners: netlist
	@mkdir -p build/runs
	@set -o pipefail; { status=0; for b in $(BENCHES); do for c in $(SIM_CORNERS); do \
	  echo "== $$b $$c"; signoff sim signoff/sucra.toml $$b --corner $$c || status=1; \
	done; done; exit $$status; } | tee build/runs/corners.log

mc: netlist layout
	@mkdir -p build/runs
	set -o pipefail; signoff sim signoff/sucra.toml offset wakeup gain_slope offset_rrl wakeup_rrl --corner tt \
	  --samples $(SAMPLES) -j $(JOBS) --out build/runs/mc | tee build/runs/mc.log
	$(PYTHON) -m sucra.rrl_plot build/runs/mc/spec build/runs/mc/rrl_ripple.png

# CROSSINGS
# Each bench, the loop's too, once at every crossing of the specification's ranges, outside CI.
RRL_BENCHES := wakeup_rrl offset_rrl rrl_factor noise_rrl

crossings: netlist layout
	@mkdir -p build/runs
	set -o pipefail; signoff sim signoff/crossings/sucra.toml $(BENCHES) $(RRL_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) --out build/runs/crossings | tee build/runs/crossings.log

# WAKE-UP AGAINST INPUT
# The datasheet's curve at tt and at ss, 1.62 V, 105 C, outside CI. A zero input has no 0.5% band.
# Rows miss beyond the output's swing at 1.62 V, so signoff's status is not the curve's; the curve
# script fails instead when any input at any corner gave no wake-up.
CURVE_INPUTS := -8m,-7m,-6m,-5m,-4m,-3m,-2m,-1m,1m,2m,3m,4m,5m,6m,7m,8m

wakeup-curve: netlist layout
	@mkdir -p build/runs
	-signoff sim signoff/crossings/sucra.toml wakeup --corner tt,ss_hot_low --at vin=$(CURVE_INPUTS) \
	  --samples 0 -j $(JOBS) --out build/runs/wakeup_input >build/runs/wakeup_input.log 2>&1
	$(PYTHON) -m sucra.wakeup_curve --inputs=$(CURVE_INPUTS)

# SUPPLY TONE
# Two 10 ms transients at tt with the choppers running, outside CI, recorded in doc/psrr_tone.md.
psrr-tone: netlist layout
	@mkdir -p build/runs
	set -o pipefail; signoff sim signoff/sucra.toml psrr_tone_1k psrr_tone_20k1 --corner tt --samples 0 -j 2 \
	  --out build/runs/psrr_tone | tee build/runs/psrr_tone.log
	$(PYTHON) -m sucra.psrr build/runs/psrr_tone doc/psrr_tone.md

# HELD STATE
# The loop's correction through 10 ms of power-down at ff, 1.98 V, 105 C, outside CI, beside the hand
# calculation from the kit's junction parameters, recorded in doc/held_state.md.
held-state: netlist layout
	@mkdir -p build/runs
	set -o pipefail; signoff sim signoff/sucra.toml held_state --corner ff_hot --samples 0 -j 1 \
	  --out build/runs/held_state | tee build/runs/held_state.log
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sucra.held_state

# SIZING
# The operating points come from the follower bench at every locked corner, through build/sizing.
sizing: netlist
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sucra.characterize --output sucra/operating_points.py
	$(PYTHON) -m sucra.sizing

sizing-check: netlist
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) -m sucra.characterize --output build/sizing/operating_points.py
	diff -u sucra/operating_points.py build/sizing/operating_points.py

# SIGN-OFF
# pytest and the antenna check run beside sign-off, and their verdicts join the others. The leaves'
# configurations run beside the macro's, one core each, so that their short rows fill the cores that
# the macro's longest benches leave free. Each prints its log when the macro's run is over, and the
# clock couplings are read from the core that the antenna check extracts.
LEAF_CONFIGS := $(filter-out signoff/sucra.toml %.limits.toml,$(CONFIGS))

test: netlist layout
	@mkdir -p build/signoff
	@{ echo "commit $$(git rev-parse --short HEAD)"; echo "date $$(date -u '+%Y-%m-%d %H:%M UTC')"; } >build/signoff/run.txt
	@status=0; $(PYTHON) -m pytest -q >build/signoff/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory antenna-check >build/signoff/antenna.log 2>&1 & antenna=$$!; \
	leaves=""; for config in $(LEAF_CONFIGS); do \
	  signoff run $$config -j 1 >build/signoff/$$(basename $$config .toml).log 2>&1 & leaves="$$leaves $$!"; \
	done; \
	signoff run signoff/sucra.toml || status=1; \
	for leaf in $$leaves; do wait $$leaf || status=1; done; \
	for config in $(LEAF_CONFIGS); do cat build/signoff/$$(basename $$config .toml).log; done; \
	wait $$antenna || status=1; \
	echo "== antenna"; cat build/signoff/antenna.log; \
	$(PYTHON) -m sucra.couplings || status=1; \
	wait $$tests || status=1; \
	echo "== pytest"; cat build/signoff/pytest.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# LAYOUT
# Magic's script writes the core and its generator cells under build/layout;
# Magic exits 0 even when the script stops, so the result is checked here.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for cell in $(DRAWN); do \
	  echo "magic layout/$$cell.tcl"; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null >build/layout/$$cell.log 2>&1; \
	  if grep -q '^Error' build/layout/$$cell.log || [ ! -f build/layout/$$cell.mag ]; then \
	    echo "the layout script of $$cell stopped"; grep -A3 '^Error' build/layout/$$cell.log; exit 1; fi; \
	done

# LVS with Netgen and the C-only extraction to build/extracted, in one signoff command a leaf.
lvs pex: layout netlist
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml || exit 1; done

# ANTENNA
# Sign-off checks no antennas on analog blocks, so Magic's antennacheck runs on
# the GDS that signoff extract writes for every drawn block. make test runs the
# check alone, on the layouts that it has drawn.
antenna: layout netlist
	@$(MAKE) --no-print-directory antenna-check

antenna-check:
	@for cell in $(DRAWN); do signoff extract signoff/$$cell.toml || exit 1; done
	$(PYTHON) -m sucra.antenna $(DRAWN)

# CLOCK COUPLINGS
# Each chop clock couples to the four input gate nodes of the extracted core within 10% of each other.
couplings: antenna
	$(PYTHON) -m sucra.couplings

layout-png: pex
	@for cell in $(DRAWN); do \
	  klayout -zz -rd gds=build/extracted/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/png.py || exit 1; \
	done

# MODEL
# Block benches, the transistor wake-ups and the Verilator model at tt, with the wake-ups plotted.
model: netlist layout
	signoff sim signoff/sucra.toml model --corner tt --samples 0 -j 2 --out build/runs/model
	$(PYTHON) -m sucra.plot model build/runs/model build/runs/model/model_wakeup_tt.png

# MODEL UNDER THE CM1 FAULT
# The model bench at every corner on the tree and on a copy with Cm1 at twice its area, outside CI,
# recorded in doc/model_fault.md. The copy lies under build/, which it leaves out of itself.
FAULT_TREE := build/model_fault/tree

model-fault: netlist layout
	@rm -rf build/model_fault build/runs/model_clean && mkdir -p $(FAULT_TREE) build/runs
	rsync -a --exclude /build --exclude /.git ./ $(FAULT_TREE)/
	cd $(FAULT_TREE) && patch -p1 --quiet <tests/faults/cm1_twice_area.patch && \
	  $(MAKE) --no-print-directory netlist layout >../make.log 2>&1
	set -o pipefail; signoff sim signoff/sucra.toml model --corner ss_cold,tt,ff_hot --samples 0 -j 2 \
	  --out build/runs/model_clean | tee build/model_fault/clean.log
	set -o pipefail; cd $(FAULT_TREE) && signoff sim signoff/sucra.toml model --corner ss_cold,tt,ff_hot \
	  --samples 0 -j 2 --out build/runs/model_fault | tee ../fault.log
	$(PYTHON) -m sucra.model_fault build/runs/model_clean $(FAULT_TREE)/build/runs/model_fault doc/model_fault.md

# DISTORTION
# A 20 ms transient of a 100 Hz, 5 mV sine at tt and at ff, 1.62 V, 105 C, the two at once,
# outside CI, recorded in doc/thd.md.
thd: netlist layout
	@rm -rf build/runs/thd && mkdir -p build/runs/thd
	@signoff sim signoff/sucra.toml thd --corner tt --samples 0 --out build/runs/thd/tt \
	  >build/runs/thd/tt.log 2>&1 & typical=$$!; \
	signoff sim signoff/sucra.toml thd --corner ff_hot --at vdd=1.62 --samples 0 --out build/runs/thd/ff_hot_low \
	  >build/runs/thd/ff_hot_low.log 2>&1 & fast=$$!; \
	status=0; wait $$typical || status=1; wait $$fast || status=1; \
	cat build/runs/thd/tt.log build/runs/thd/ff_hot_low.log; exit $$status
	$(PYTHON) -m sucra.thd build/runs/thd doc/thd.md

# DATASHEET
# From the last signoff run of both configurations, which make test leaves under build/signoff.
datasheet: netlist
	$(PYTHON) -m sucra.datasheet
