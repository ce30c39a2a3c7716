CORNER ?= tt
FCW ?= 24
N ?= 4
BENCH ?= dac_ring counter sampler phasegen outbuf lsup ldo bias
BEHAVIOURAL ?=

CORNERS := tt ss_hot ff_cold
CONFIG := signoff/kapwake.toml
BUILD := build
RTL := $(sort $(wildcard rtl/*.sv))
IVERILOG := iverilog -g2012 -Wall
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python

.PHONY: all rtl venv loop power bench ripple model logic flow crossings test ci check-corner check-loop layout lvs extract layout-plot datasheet

all: rtl

# logic for the d_cosim benches
rtl: $(BUILD)/rtl/kapwake_logic.vvp

$(BUILD)/rtl/kapwake_logic.vvp: $(RTL)
	mkdir -p $(@D)
	$(IVERILOG) -s kapwake_logic -o $@ $(RTL)

$(BUILD)/rtl/kapwake_logic_tb.vvp: $(RTL) tb/kapwake_logic_tb.sv
	mkdir -p $(@D)
	$(IVERILOG) -s kapwake_logic_tb -o $@ $(RTL) tb/kapwake_logic_tb.sv

# Python of the model and the logic bench, pinned in requirements.txt
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# argument checks: a wrong value stops here and runs nothing
check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	*) echo "CORNER=$(CORNER) is not a corner of $(CONFIG); use one of: $(CORNERS)"; exit 2 ;; esac

check-loop: check-corner
	@case "$(FCW)" in 15|16|17|18|19|20|21|22|23|24) ;; \
	*) echo "FCW=$(FCW) is outside 15 to 24; use a whole number from 15 to 24"; exit 2 ;; esac
	@case "$(N)" in 2|3|4|5|6|7|8|9|10|11|12|13|14|15|16) ;; \
	*) echo "N=$(N) is outside 2 to 16; use a whole number from 2 to 16"; exit 2 ;; esac

# closed loop on transistors at one corner; BEHAVIOURAL names blocks that
# run as their stand-ins in benches/behavioural
loop: check-loop rtl layout
	@echo "loop: the closed loop on transistors at $(CORNER), FCW = $(FCW), N = $(N), 11 bursts with the logic in Icarus;"
	@echo "      about 8 minutes on one core at N = 4 and 25 at N = 16, output in $(BUILD)/signoff/loop-$(CORNER)-$(FCW)-$(N)"
	KAPWAKE_FCW=$(FCW) KAPWAKE_N=$(N) KAPWAKE_BEHAVIOURAL="$(BEHAVIOURAL)" \
	  signoff sim $(CONFIG) loop --corner $(CORNER) --out $(BUILD)/signoff/loop-$(CORNER)-$(FCW)-$(N)

# average supply power in lock at one corner: bursts of the analog top at
# the lock codes, then the synthesised logic as kit-cell transistors
power: check-loop rtl layout
	@echo "power: the power bench at $(CORNER), FCW = $(FCW), N = $(N): bursts of the analog top at the lock codes"
	@echo "       (about 8 CPU-minutes), then the synthesised logic as kit-cell transistors (about 30 minutes at N = 4,"
	@echo "       45 at N = 16, 1.5 GB);"
	@echo "       output in $(BUILD)/signoff/power-$(CORNER)-$(FCW)-$(N)"
	@KAPWAKE_FCW=$(FCW) KAPWAKE_N=$(N) KAPWAKE_POWER_CORNER=$(CORNER) \
	  signoff sim $(CONFIG) power --corner $(CORNER) --out $(BUILD)/signoff/power-$(CORNER)-$(FCW)-$(N); \
	status=$$?; log=$(BUILD)/signoff/power-$(CORNER)-$(FCW)-$(N)/spec/power/$(CORNER)/command.log; \
	if [ $$status -ne 0 ] && { [ "$(N)" != 4 ] || [ "$(FCW)" != 24 ]; } && grep -q '^average_mw = ' $$log 2>/dev/null; then \
	  echo "power: signoff sim judged the power row, which the specification sets at N = 4 and FCW = 24,"; \
	  echo "       against N = $(N) and FCW = $(FCW);"; \
	  echo "       the bench finished and $$log holds its figures"; exit 0; \
	fi; exit $$status

# Block benches at one corner, one output folder each. signoff sim judges
# every row of a bench at the corner asked for, so at tt dac_ring also reports
# the crossing rows that sign-off holds at ss_hot or ff_cold alone
# (crossing_slow_cold_fine reads about 157 MHz at tt and -40 C against 130).
bench: check-corner layout
	@echo "bench: $(BENCH) at $(CORNER), one after the other; dac_ring takes about 5 minutes,"
	@echo "       counter and sampler about 2, the others under a minute each"
	@failed=""; for bench in $(BENCH); do \
	  echo "signoff sim $(CONFIG) $$bench --corner $(CORNER) --out $(BUILD)/signoff/$$bench-$(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) --out $(BUILD)/signoff/$$bench-$(CORNER) || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "bench: signoff sim reported a missed row or an error for:$$failed"; exit 1; fi

# ripple bench with each path's share, and the model benches, at one corner
ripple: FCW = 15
ripple: check-loop layout
	@echo "ripple: 30 mV of 10 MHz on vdd at $(CORNER), codes of FCW = $(FCW), each vdd path's share too;"
	@echo "        about 15 minutes on one core"
	KAPWAKE_FCW=$(FCW) KAPWAKE_RIPPLE_SHARE_PHASES=4 signoff sim $(CONFIG) ripple --corner $(CORNER) --out $(BUILD)/signoff/ripple-$(CORNER)-$(FCW)

model: check-corner rtl venv layout
	@echo "model: block measurements and the phase-domain model at $(CORNER) (about 20 minutes),"
	@echo "       then the model against the transistor loop after an FCW step (about 10 minutes)"
	signoff sim $(CONFIG) model --corner $(CORNER) --out $(BUILD)/signoff/model-$(CORNER)
	signoff sim $(CONFIG) compare --corner $(CORNER) --out $(BUILD)/signoff/compare-$(CORNER)

# logic bench and reset test, Icarus around the model
logic: rtl venv
	signoff sim $(CONFIG) logic --out $(BUILD)/signoff/logic

# the logic through the kit's stock OpenROAD flow (flow/README.md)
flow:
	@echo "flow: tclsh flow/flow.tcl runs ORFS (sky130hd) on rtl/*.sv from scratch into build/flow on 4 cores,"
	@echo "      then times 6_final.odb at the slow and fast corners; about 6 minutes and 13 CPU-minutes"
	tclsh flow/flow.tcl

# Shortest bench of every block at the crossings of benches/crossings.toml,
# outside CI. A run takes about an hour of CPU.
CROSSINGS := ss_cold ff_hot_low ss_lowrc_hot ss_lowrc_cold ff_highrc_cold ff_highrc_hot
crossings: layout
	@echo "crossings: $(BENCH) nextburst at $(CROSSINGS), one run at a time; about an hour"
	for bench in $(BENCH) nextburst; do \
	  for corner in $(CROSSINGS); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	      --out $(BUILD)/signoff/crossings-$$bench-$$corner || exit 1; \
	  done; \
	done

# the drawn ring: Magic script to GDS, then LVS and extraction through signoff
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BUILD)/layout/ring.gds

$(BUILD)/layout/ring.gds: layout/ring.tcl
	mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring.tcl > $(BUILD)/layout-ring.log 2>&1 || \
	  { tail -20 $(BUILD)/layout-ring.log; exit 1; }
	test -s $@

lvs: layout
	@echo "lvs: the drawn ring against spice/ring.sp through signoff (Magic and Netgen), a few seconds"
	signoff run signoff/ring.toml --only lvs

extract: layout
	@echo "extract: the drawn ring's netlist with capacitance, through signoff, a few seconds"
	signoff extract signoff/ring.toml ring

layout-plot: layout
	$(PYTHON_EXE) doc/plots/ring_layout.py $(BUILD)/layout/ring.gds doc/plots/ring_layout.png

# The datasheet and its plots from the sign-off run in SIGNOFF_RESULTS. Only the
# default folder is filled in here, because signoff always writes build/signoff.
SIGNOFF_RESULTS ?= $(BUILD)/signoff
PLOTS := tuning lock jitter

datasheet: venv
	@echo "datasheet: doc/datasheet.py and doc/plots/*.py on the sign-off run in $(SIGNOFF_RESULTS), about a minute;"
	@echo "           signoff run of signoff/kapwake.toml and signoff/ring.toml first where their results are missing"
	@echo "           (about 30 minutes on 8 cores), and the power bench at N = 2 and 16 where its folders are missing"
	@echo "           (about 40 and 60 minutes on one core each)"
	@missing=""; for name in kapwake ring; do \
	  test -f $(SIGNOFF_RESULTS)/$$name/report.json || missing="$$missing $$name"; \
	done; \
	if [ -n "$$missing" ]; then \
	  if [ "$(SIGNOFF_RESULTS)" != "$(BUILD)/signoff" ]; then \
	    echo "datasheet: $(SIGNOFF_RESULTS) holds no sign-off results of$$missing"; exit 1; \
	  fi; \
	  $(MAKE) rtl layout || exit 1; \
	  for name in $$missing; do \
	    echo "datasheet: signoff run signoff/$$name.toml, about 30 minutes on 8 cores"; \
	    signoff run signoff/$$name.toml || exit 1; \
	  done; \
	fi
	@if grep -q '^name = "power"' $(CONFIG); then \
	  for n in 2 16; do \
	    test -f $(SIGNOFF_RESULTS)/power-tt-24-$$n/spec/power/tt/command.log && continue; \
	    if [ "$(SIGNOFF_RESULTS)" != "$(BUILD)/signoff" ]; then \
	      echo "datasheet: $(SIGNOFF_RESULTS) holds no power run at N = $$n (power-tt-24-$$n)"; exit 1; \
	    fi; \
	    echo "datasheet: make power N=$$n, the power bench by hand"; \
	    $(MAKE) power CORNER=tt FCW=24 N=$$n || exit 1; \
	  done; \
	fi
	$(PYTHON) doc/datasheet.py --results $(SIGNOFF_RESULTS)
	for plot in $(PLOTS); do \
	  $(PYTHON) doc/plots/$$plot.py $(SIGNOFF_RESULTS) doc/plots/$$plot.png || exit 1; \
	done
	$(MAKE) layout-plot

test: venv $(BUILD)/rtl/kapwake_logic_tb.vvp
	tclsh tests/burst_test.tcl
	tclsh tests/make_test.tcl
	vvp -n $(BUILD)/rtl/kapwake_logic_tb.vvp
	tclsh tests/reset_test_test.tcl
	tclsh tests/logic_bench_test.tcl
	tclsh tests/area_test.tcl
	tclsh tests/jitter_test.tcl
	tclsh tests/model_test.tcl
	tclsh tests/ripple_test.tcl
	tclsh tests/ring_start_test.tcl
	tclsh tests/quadrature_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/power_test.tcl
	$(PYTHON) -m pytest -q tests/model_test.py tests/test_jitter.py tests/datasheet_test.py

# what CI runs: build, tests, then the whole sign-off of every configuration
ci: rtl venv test layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
