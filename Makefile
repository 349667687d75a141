# spoke-tripler: build, tests and sign-off

SHELL := /bin/bash
BUILD := build
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# drawn blocks, each with the view its configuration reads
DRAWN := signoff/power_stage.toml signoff/cmp_ad.toml signoff/cmp_n1.toml signoff/cmp_n2.toml
VIEWS := $(BUILD)/layout/power_stage_pex.spice $(BUILD)/layout/cmp_ad.gds $(BUILD)/layout/cmp_n1.gds \
  $(BUILD)/layout/cmp_n2.gds
# the whole receiver on its drawn core (long/rectifier_drawn.toml)
DRAWN_CORE := $(BUILD)/layout/power_stage_rx.spice $(BUILD)/extracted/cmp_ad.spice \
  $(BUILD)/extracted/cmp_n1.spice $(BUILD)/extracted/cmp_n2.spice
CONFIGS := $(filter-out $(DRAWN),$(CONFIGS))
# The project's own long runs of the whole receiver: on its drawn core, past
# its first state changes, and at 2.7 V. They take some 25,000 CPU seconds
# where the regulate deck runs at 140 s a simulated microsecond, which CI's
# two hours cannot hold beside the specification's rows, so they run outside
# CI and their results are kept in doc/notes/long_runs.rst.
LONG := long/rectifier_drawn.toml long/rectifier_handover.toml long/rectifier_settle.toml

.PHONY: all rtl monitor build test signoff signoff-long check drawn-views regulate speed sweep-vcr layout drc-power-stage \
  latchup-power-stage lvs-power-stage pex-power-stage layout-png signoff-power-stage layout-cmp-ad drc-cmp-ad \
  signoff-cmp-ad layout-cmp-n1 drc-cmp-n1 signoff-cmp-n1 layout-cmp-n2 drc-cmp-n2 signoff-cmp-n2 clean

all: build

build: rtl monitor

rtl: $(BUILD)/rtl/controller.vvp

$(BUILD)/rtl/controller.vvp: rtl/controller.sv rtl/controller_cosim.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/controller_cosim.sv rtl/controller.sv

monitor: $(BUILD)/monitor/rectifier_vdev.spice $(BUILD)/monitor/rectifier_vdev_ran.spice \
  $(BUILD)/monitor/clk_cmp_vdev.spice \
  $(BUILD)/monitor/gate_logic_vdev.spice $(BUILD)/monitor/cmp_ad_vdev.spice \
  $(BUILD)/monitor/cmp_n1_vdev.spice $(BUILD)/monitor/cmp_n2_vdev.spice \
  $(BUILD)/monitor/active_diode_vdev.spice

$(BUILD)/monitor/rectifier_vdev.spice: scripts/vdev_monitor.tcl $(wildcard ip/*.spice)
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl ip/rectifier.spice rectifier xdut > $@

# for a bench that runs its own analysis, in steps
$(BUILD)/monitor/rectifier_vdev_ran.spice: scripts/vdev_monitor.tcl $(wildcard ip/*.spice)
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ -ran ip/rectifier.spice rectifier xdut

# the receiver on its drawn core: the extracted cells in place of their schematics
drawn-views: $(BUILD)/monitor/rectifier_drawn_vdev.spice

$(BUILD)/monitor/rectifier_drawn_vdev.spice: scripts/vdev_monitor.tcl $(wildcard ip/*.spice) $(DRAWN_CORE)
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ -extracted power_stage=$(BUILD)/layout/power_stage_rx.spice \
	  -extracted cmp_ad=$(BUILD)/extracted/cmp_ad.spice -extracted cmp_n1=$(BUILD)/extracted/cmp_n1.spice \
	  -extracted cmp_n2=$(BUILD)/extracted/cmp_n2.spice ip/rectifier.spice rectifier xdut

# ngspice reads / in a probe as division, so the power stage's hierarchical
# net names are written with _, and Magic's "**FLOATING" after a gate net's
# capacitor, which ngspice would read as a parameter, is left out
$(BUILD)/layout/power_stage_rx.spice: $(BUILD)/layout/power_stage_pex.spice
	sed -e 's#/#_#g' -e 's# \*\*FLOATING$$##' $< > $@

$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds signoff/%.toml
	signoff extract signoff/$*.toml $*

# block benches: the instance and its bench nodes in port order
$(BUILD)/monitor/clk_cmp_vdev.spice: scripts/vdev_monitor.tcl ip/clk_cmp.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/clk_cmp.spice clk_cmp x1 vdda 0 acp acn ib1 clk

$(BUILD)/monitor/gate_logic_vdev.spice: scripts/vdev_monitor.tcl ip/gate_logic.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/gate_logic.spice gate_logic xgl vdda_gl 0 clk run st \
	  cl0 cl1 ch0 ch1 bst c2 c3 c4 c5 ibdly sel on_mn1 on_mn2 on_mp1 on_mp2 on_mp3 on_s5 on_s6 on_s7

$(BUILD)/monitor/cmp_ad_vdev.spice: scripts/vdev_monitor.tcl ip/cmp_ad.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/cmp_ad.spice cmp_ad x1 vdda 0 vrec in ib en out

$(BUILD)/monitor/cmp_n1_vdev.spice: scripts/vdev_monitor.tcl ip/cmp_n1.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/cmp_n1.spice cmp_n1 x1 vdda 0 n1 acp acn sel ib en out

$(BUILD)/monitor/cmp_n2_vdev.spice: scripts/vdev_monitor.tcl ip/cmp_n2.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/cmp_n2.spice cmp_n2 x1 vdda 0 n2 acp acn sel ib en out

$(BUILD)/monitor/active_diode_vdev.spice: scripts/vdev_monitor.tcl ip/power_stage.spice
	mkdir -p $(BUILD)/monitor
	tclsh scripts/vdev_monitor.tcl -o $@ ip/power_stage.spice power_stage xps acp acn vdda n1 n2 0 \
	  on_mn1 on_mn2 on off off off off off

test: build
	tclsh tests/run_all.tcl

# signoff run of $config on $cores in the background, its log and exit code
# in the build folder
BACKGROUND = name=$$(basename $$config .toml); \
  ( signoff run -j $$cores $$config > $(BUILD)/signoff-$$name.log 2>&1; echo $$? > $(BUILD)/signoff-$$name.rc ) &
# the logs of those runs, and status 1 for any that did not pass
REPORT = for config in $(1); do \
  name=$$(basename $$config .toml); \
  echo "== signoff run $$config"; \
  cat $(BUILD)/signoff-$$name.log; \
  [ "$$(cat $(BUILD)/signoff-$$name.rc 2>/dev/null)" = 0 ] || status=1; \
  done

# The receiver starts at once. The drawn blocks' GDS and extraction are built
# beside it, then each block takes a core for a few minutes, and their logs
# are printed after the receiver's.
signoff: build
	@status=0; \
	for config in $(DRAWN); do rm -f $(BUILD)/signoff-$$(basename $$config .toml).*; done; \
	( $(MAKE) --no-print-directory $(VIEWS) > $(BUILD)/views.log 2>&1 && \
	  for config in $(DRAWN); do cores=1; $(BACKGROUND) done; wait ) & \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	wait; \
	echo "== drawn views"; cat $(BUILD)/views.log; \
	$(call REPORT,$(DRAWN)); \
	tclsh scripts/bench_times.tcl build/signoff || true; \
	exit $$status

# The long runs side by side on eight cores: the drawn core's eight runs on
# four, the six runs at 2.7 V on three and the settling run on one.
signoff-long: build drawn-views
	@status=0; \
	for config in $(LONG); do \
	  case $$config in *drawn*) cores=4 ;; *handover*) cores=3 ;; *) cores=1 ;; esac; \
	  $(BACKGROUND) \
	done; \
	wait; \
	$(call REPORT,$(LONG)); \
	tclsh scripts/bench_times.tcl build/signoff || true; \
	exit $$status

# The open items, those of the long runs too
check: test latchup-power-stage signoff
	@echo "== signoff/pending"; grep -v '^#' signoff/pending | grep .

# main job: the receiver regulating at 2.2 V and 3 mA, typical corner
regulate: build
	signoff sim signoff/rectifier.toml regulate --corner tt --at amp=2.2 --at iload=3m

# CPU seconds a simulated microsecond of the regulate deck, one thread
speed: build
	tclsh scripts/speed.tcl

# forced-mode conversion ratio against amplitude, load, mode and boost
# interval, typical corner; each run takes several CPU-minutes, so the sweep
# runs outside CI and its tables are kept with the command that made them
SWEEP := signoff sim signoff/rectifier.toml forced --corner tt --samples 0
sweep-vcr: build
	mkdir -p doc/sweep
	$(SWEEP) --at amp=1.2,1.4,1.8,2.2,2.7,3.0 --at iload=3m,10m --at tmode=0,1 | tee build/sweep_plain.log
	{ echo "Made by: $(SWEEP) --at amp=1.2,1.4,1.8,2.2,2.7,3.0 --at iload=3m,10m --at tmode=0,1"; echo; \
	  cat build/signoff/rectifier.sim.forced/spec/table.md; } > doc/sweep/vcr_plain.md
	$(SWEEP) --at amp=2.2,2.7,3.0 --at iload=3m,10m --at tmode=2 --at boost_1x=15n,20n,25n | tee build/sweep_boost_1x.log
	{ echo "Made by: $(SWEEP) --at amp=2.2,2.7,3.0 --at iload=3m,10m --at tmode=2 --at boost_1x=15n,20n,25n"; echo; \
	  cat build/signoff/rectifier.sim.forced/spec/table.md; } > doc/sweep/vcr_boost_1x.md
	$(SWEEP) --at amp=1.2,1.4,1.8 --at iload=3m,10m --at tmode=3 --at boost_3x=20n,25n,30n | tee build/sweep_boost_3x.log
	{ echo "Made by: $(SWEEP) --at amp=1.2,1.4,1.8 --at iload=3m,10m --at tmode=3 --at boost_3x=20n,25n,30n"; echo; \
	  cat build/signoff/rectifier.sim.forced/spec/table.md; } > doc/sweep/vcr_boost_3x.md

# power stage, drawn (doc/notes/layout.rst); outside CI
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: $(BUILD)/layout/power_stage.gds

$(BUILD)/layout/power_stage.gds: layout/power_stage.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/power_stage.tcl

drc-power-stage: layout
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(BUILD)/layout/power_stage.gds --topcell=power_stage --mp=1 \
	  --run_dir=$(BUILD)/layout/drc --no_density

# every part of the N+ active within 20 um of a substrate tie (LU.b), which
# the kit's deck judges only for whole shapes: layout/latchup.drc, in make check
latchup-power-stage: layout
	klayout -b -r layout/latchup.drc -rd gds=$(BUILD)/layout/power_stage.gds -rd topcell=power_stage

lvs-power-stage: layout
	$(MAGIC) layout/extract.tcl power_stage lvs
	$(PYTHON_EXE) layout/schottky_terminals.py $(BUILD)/layout/power_stage.gds power_stage \
	  $(BUILD)/layout/power_stage_lvs.spice
	netgen -batch lvs "$(BUILD)/layout/power_stage_lvs.spice power_stage" "ip/power_stage.spice power_stage" \
	  $(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl $(BUILD)/layout/power_stage_lvs.out

# the extracted netlist that signoff/power_stage.toml simulates: Magic's
# capacitance extraction with the Schottky clamps added
pex-power-stage: $(BUILD)/layout/power_stage_pex.spice

$(BUILD)/layout/power_stage_pex.spice: $(BUILD)/layout/power_stage.gds layout/extract.tcl layout/schottky_terminals.py
	$(MAGIC) layout/extract.tcl power_stage c
	cp $(BUILD)/layout/power_stage_c.spice $@
	$(PYTHON_EXE) layout/schottky_terminals.py $(BUILD)/layout/power_stage.gds power_stage $@

signoff-power-stage: pex-power-stage
	signoff run signoff/power_stage.toml

# active-diode comparator against VREC, drawn; outside CI
layout-cmp-ad: $(BUILD)/layout/cmp_ad.gds

$(BUILD)/layout/cmp_ad.gds: layout/cmp_ad.tcl
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/cmp_ad.tcl

drc-cmp-ad: layout-cmp-ad
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(BUILD)/layout/cmp_ad.gds --topcell=cmp_ad --mp=1 \
	  --run_dir=$(BUILD)/layout/drc_cmp_ad --no_density

signoff-cmp-ad: layout-cmp-ad
	signoff run signoff/cmp_ad.toml

# active-diode comparator against N1, drawn; outside CI
layout-cmp-n1: $(BUILD)/layout/cmp_n1.gds

$(BUILD)/layout/cmp_n1.gds: layout/cmp_n1.tcl layout/cmp_n.tcl layout/rhigh_layers.py
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/cmp_n1.tcl
	$(PYTHON_EXE) layout/rhigh_layers.py $@

drc-cmp-n1: layout-cmp-n1
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(BUILD)/layout/cmp_n1.gds --topcell=cmp_n1 --mp=1 \
	  --run_dir=$(BUILD)/layout/drc_cmp_n1 --no_density

signoff-cmp-n1: layout-cmp-n1
	signoff run signoff/cmp_n1.toml

# active-diode comparator against N2, drawn; outside CI
layout-cmp-n2: $(BUILD)/layout/cmp_n2.gds

$(BUILD)/layout/cmp_n2.gds: layout/cmp_n2.tcl layout/cmp_n.tcl layout/rhigh_layers.py
	mkdir -p $(BUILD)/layout
	$(MAGIC) layout/cmp_n2.tcl
	$(PYTHON_EXE) layout/rhigh_layers.py $@

drc-cmp-n2: layout-cmp-n2
	$(PYTHON_EXE) $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
	  --path=$(BUILD)/layout/cmp_n2.gds --topcell=cmp_n2 --mp=1 \
	  --run_dir=$(BUILD)/layout/drc_cmp_n2 --no_density

signoff-cmp-n2: layout-cmp-n2
	signoff run signoff/cmp_n2.toml

layout-png: layout layout-cmp-ad layout-cmp-n1 layout-cmp-n2
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/power_stage.gds doc/power_stage_layout.png 700
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/cmp_ad.gds doc/cmp_ad_layout.png 500
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/cmp_n1.gds doc/cmp_n1_layout.png 500
	$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/cmp_n2.gds doc/cmp_n2_layout.png 500

clean:
	rm -rf $(BUILD)
