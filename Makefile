PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
BUILD := build
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)

.PHONY: all deps tables stimulus logic flow gates cells layout layout-png test signoff check plots link sinkrange crossed late-light brownout overload cpu-times clean

all: deps tables stimulus logic flow gates layout

# python packages the project imports
deps: $(BUILD)/.deps
$(BUILD)/.deps: requirements.txt
	mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

tables: $(BUILD)/gmid/.done
$(BUILD)/gmid/.done: gralux/gmid.py $(BUILD)/.deps
	$(PYTHON) -m gralux.gmid build $(BUILD)/gmid
	touch $@

stimulus: $(BUILD)/stim/link_prbs7.inc
$(BUILD)/stim/link_prbs7.inc: gralux/stimulus.py $(BUILD)/.deps
	$(PYTHON) -m gralux.stimulus $@ --bits 2400 --low 5 --high 25 --start 20e-9

logic: $(BUILD)/gralux_wake
$(BUILD)/gralux_wake: rtl/gralux_wake.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -s gralux_wake -o $@ $<

# wake sequencer through the stock OpenROAD flow
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/gralux_wake/base
flow: $(FLOW_RESULTS)/6_final.v
$(FLOW_RESULTS)/6_final.v: rtl/gralux_wake.sv flow/config.mk flow/constraint.sdc flow/run.sh
	rm -rf $(BUILD)/flow
	flow/run.sh $(BUILD)/flow
	$(PYTHON) flow/report.py $(BUILD)/flow

# routed sequencer as kit cells, for the power bench
gates: $(BUILD)/spice/gralux_wake_gates.spice
$(BUILD)/spice/gralux_wake_gates.spice: flow/netlist.py signoff/gralux.toml $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/netlist.py $(FLOW_RESULTS)/6_final.v $@ --spef $(FLOW_RESULTS)/6_final.spef --config signoff/gralux.toml

# rewrites the sequencer's kit cells in signoff/gralux.toml after the RTL or the flow changes
cells: $(FLOW_RESULTS)/6_final.v
	$(PYTHON) flow/cells.py $(FLOW_RESULTS)/6_final.v signoff/gralux.toml

layout: $(BUILD)/gds/gralux_core.gds
$(BUILD)/gds/gralux_core.gds: layout/gralux_core.tcl
	rm -f $@
	mkdir -p $(BUILD)/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/gds/magic.log
	test -f $@

layout-png: doc/gralux_core_layout.png
doc/gralux_core_layout.png: layout/plot_layout.py $(BUILD)/gds/gralux_core.gds
	$(KLAYOUT_PYTHON) layout/plot_layout.py $(BUILD)/gds/gralux_core.gds $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	set -e; for config in $(CONFIGS); do case $$config in *.limits.toml) ;; *) signoff run $$config ;; esac; done

check: test signoff
	$(MAKE) plots
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

# datasheet plots from the runs of the last signoff run, PLOTS=doc refreshes the committed copies
PLOTS ?= $(BUILD)/plots
RUNS ?= $(BUILD)/signoff/gralux
plots: deps
	$(PYTHON) -m gralux.plots $(RUNS) --out $(PLOTS)

link: all
	signoff sim signoff/gralux.toml link --corner tt

CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# recorded sweep, no row: sink current against the V-to-I gate at every corner
sinkrange: all
	mkdir -p $(BUILD)/sweeps
	set -e; for corner in $(CORNERS); do signoff sim signoff/gralux.toml sinkrange --schematic --corner $$corner | head -n 1; done | tee $(BUILD)/sweeps/sinkrange.txt

# recorded run, no gate: the short benches once at the crossed corners, then the offset over 30 seeds and
# the wake over 10 seeds at 0, 50 and 100 uA at the process corners that skew the offset loop's window, and
# the supervisor over 30 seeds there, with low passives where its release is highest, and at sf 1.98 V 85 C
# with high passives, where it is lowest
CROSSED := sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,tt_rc_low,tt_rc_high,sf_cold_rc_low,fs_hot_rc_low,fs_cold_rc_low,sf_high_hot
CROSSED_BENCHES := ac noise offset lowcut stability startup startup_ramp power wake wake_ramp poweron supply supervisor sink_headroom
SKEWED := sf_cold,sf_hot,fs_cold,fs_hot
crossed: all
	mkdir -p $(BUILD)/crossed
	signoff sim signoff/crossed/corners.toml $(CROSSED_BENCHES) --corner $(CROSSED) --samples 0 > $(BUILD)/crossed/crossed.txt; \
	    status=$$?; cat $(BUILD)/crossed/crossed.txt; \
	    signoff sim signoff/crossed/corners.toml offset wake --corner $(SKEWED) --out $(BUILD)/signoff/crossed.mismatch \
	    > $(BUILD)/crossed/mismatch.txt || status=1; \
	    signoff sim signoff/crossed/corners.toml supervisor --corner $(SKEWED),sf_cold_rc_low,fs_cold_rc_low,sf_high_hot \
	    --out $(BUILD)/signoff/crossed.supervisor >> $(BUILD)/crossed/mismatch.txt || status=1; \
	    cat $(BUILD)/crossed/mismatch.txt; exit $$status

# recorded run, no gate: light after ready, without and with a restart, at tt and the slow narrow-gear corner
LATE_RUNS := $(BUILD)/signoff/late_light.sim.late_light/spec/late_light
late-light: deps logic layout
	mkdir -p $(BUILD)/late_light
	signoff sim signoff/recorded/late_light.toml late_light --corner tt,ss_hot --at restart_pulse=0,1 --samples 0 -j 2 \
	    > $(BUILD)/late_light/late_light.txt; \
	    status=$$?; cat $(BUILD)/late_light/late_light.txt; \
	    for run in $(LATE_RUNS)/*; do cp $$run/late_light.dat $(BUILD)/late_light/$$(basename $$run).dat || status=1; done; \
	    exit $$status

# recorded run, no gate: the supply down to 1.1 V for 2 us in the narrow gear and back, at three corners
brownout: deps logic layout
	mkdir -p $(BUILD)/brownout
	signoff sim signoff/recorded/brownout.toml brownout --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    > $(BUILD)/brownout/brownout.txt; \
	    status=$$?; cat $(BUILD)/brownout/brownout.txt; exit $$status

# recorded run, no gate: PRBS7 from 0 to 100 uA, the whole input range, at three corners
$(BUILD)/stim/overload_prbs7.inc: gralux/stimulus.py $(BUILD)/.deps
	$(PYTHON) -m gralux.stimulus $@ --bits 2400 --low 0 --high 100 --start 20e-9

overload: all $(BUILD)/stim/overload_prbs7.inc
	mkdir -p $(BUILD)/overload
	signoff sim signoff/recorded/overload.toml overload --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    > $(BUILD)/overload/overload.txt; \
	    status=$$?; cat $(BUILD)/overload/overload.txt; exit $$status

# recorded run, no gate: each bench alone at its rows' corners and samples, timed, for the README
TIMED_BENCHES := link ac noise wake offset lowcut power stability startup supply startup_ramp wake_ramp poweron supervisor wake_gates model logic flow
cpu-times: all
	mkdir -p $(BUILD)/cpu
	rm -f $(BUILD)/cpu/times.txt
	for bench in $(TIMED_BENCHES); do \
	    /usr/bin/time -a -o $(BUILD)/cpu/times.txt -f "$$bench %e s wall, %U s user, %S s system, exit %x" \
	        signoff sim signoff/gralux.toml $$bench --out $(BUILD)/cpu/$$bench > $(BUILD)/cpu/$$bench.txt 2>&1; \
	done
	/usr/bin/time -a -o $(BUILD)/cpu/times.txt -f "core_dc %e s wall, %U s user, %S s system, exit %x" \
	    signoff sim signoff/gralux_core.toml core_dc --out $(BUILD)/cpu/core_dc > $(BUILD)/cpu/core_dc.txt 2>&1
	cat $(BUILD)/cpu/times.txt

clean:
	rm -rf $(BUILD) spec
