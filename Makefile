# Hinrex: build and test entry points. Tools: ngspice 45 (with vlnggen), Verilator 5, signoff,
# the IHP SG13G2 kit under $(PDK_ROOT).
SHELL := /bin/bash
SEQ_SO := build/seq/seq_cosim.so
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

.PHONY: all seq seq-tb seq-figures seq-reset seq-reset-figures flow flow-figures flow-power rx test signoff clean \
  layout extract layout-png crossed late-lo model-check curves curves-runs

all: seq

# The sequencer as a shared library for ngspice's d_cosim (Verilator through vlnggen).
seq: $(SEQ_SO)
$(SEQ_SO): rtl/seq.sv rtl/seq_cosim.v
	rm -rf build/seq && mkdir -p build/seq
	cp rtl/seq_cosim.v rtl/seq.sv build/seq/
	cd build/seq && ngspice vlnggen seq_cosim.v seq.sv > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $(SEQ_SO)

# The sequencer's own testbench; prints each check and "seq: N passed, M failed".
build/seq-tb/tb_seq: rtl/seq.sv rtl/tb_seq.sv
	rm -rf build/seq-tb && mkdir -p build/seq-tb
	verilator $(VERILATOR_FLAGS) --top-module tb_seq rtl/seq.sv rtl/tb_seq.sv \
	  --Mdir build/seq-tb/obj -o ../tb_seq > build/seq-tb/build.log 2>&1 || { cat build/seq-tb/build.log; exit 1; }

seq-tb: build/seq-tb/tb_seq
	build/seq-tb/tb_seq

# A command bench's CPU figure from /usr/bin/time -f '%U %S' output (user + system seconds).
CPU_FIGURE := awk 'NF == 2 {printf "cpu_s = %.2f\n", $$1 + $$2; f = 1} END {exit !f}'

# signoff's command bench: the testbench's counts as figures.
seq-figures: build/seq-tb/tb_seq
	@out=$$(/usr/bin/time -f '%U %S' -o build/seq-tb/cpu.txt build/seq-tb/tb_seq) ; rc=$$? ; \
	line=$$(grep -E '^seq: [0-9]+ passed, [0-9]+ failed$$' <<< "$$out") || { echo "$$out"; exit 1; } ; \
	p=$$(sed -E 's/^seq: ([0-9]+) passed.*/\1/' <<< "$$line") ; f=$$(sed -E 's/.* ([0-9]+) failed$$/\1/' <<< "$$line") ; \
	echo "passed = $$p" ; echo "failures = $$f" ; \
	$(CPU_FIGURE) build/seq-tb/cpu.txt || exit 1 ; \
	[ $$rc -eq 0 ] || [ $$f -gt 0 ]

# The sequencer's reset test (Icarus): every input X, reset with the clock running and stopped;
# prints "seq_reset: N checks, M unknown" (output bits found X or Z while checked).
build/seq-reset/tb_seq_reset.vvp: rtl/seq.sv rtl/tb_seq_reset.sv
	rm -rf build/seq-reset && mkdir -p build/seq-reset
	iverilog -g2012 -Wall -o $@ rtl/seq.sv rtl/tb_seq_reset.sv > build/seq-reset/build.log 2>&1 || { cat build/seq-reset/build.log; exit 1; }

seq-reset: build/seq-reset/tb_seq_reset.vvp
	vvp -n $<

# signoff's command bench: unknown output bits as a figure; a failed compile or run exits non-zero.
seq-reset-figures: build/seq-reset/tb_seq_reset.vvp
	@out=$$(/usr/bin/time -f '%U %S' -o build/seq-reset/cpu.txt vvp -n $< 2>&1) || { echo "$$out"; exit 1; } ; \
	line=$$(grep -E '^seq_reset: [0-9]+ checks, [0-9]+ unknown$$' <<< "$$out") || { echo "$$out"; exit 1; } ; \
	n=$$(sed -E 's/^seq_reset: ([0-9]+) checks.*/\1/' <<< "$$line") ; u=$$(sed -E 's/.* ([0-9]+) unknown$$/\1/' <<< "$$line") ; \
	[ $$n -gt 0 ] || { echo "$$out"; exit 1; } ; \
	echo "checks = $$n" ; echo "unknown_outputs = $$u" ; \
	$(CPU_FIGURE) build/seq-reset/cpu.txt

# The sequencer through the stock ORFS flow on sg13g2_stdcell (flow/flow.sh, one thread, about 1.5
# CPU-minutes), into build/flow/; remade only when its inputs change.
export FLOW_HOME ?= /opt/orfs/flow
FLOW_ODB := build/flow/results/ihp-sg13g2/seq/base/6_final.odb
FLOW_IN := rtl/seq.sv flow/flow.sh flow/config.mk flow/seq.sdc flow/tracks.tcl flow/fastroute.tcl flow/post_cts.tcl
flow: $(FLOW_ODB)
$(FLOW_ODB): $(FLOW_IN)
	flow/flow.sh

# Each library corner loaded alone in OpenSTA on the final database (flow/sta.tcl).
build/flow/sta/%.log: $(FLOW_ODB) flow/sta.tcl flow/seq.sdc
	mkdir -p build/flow/sta
	HINREX_CORNER=$* HINREX_ODB=$(FLOW_ODB) HINREX_SDC=flow/seq.sdc HINREX_OUT=build/flow/sta \
	  /usr/bin/time -f '%U %S' -o build/flow/sta/$*.cpu \
	  openroad -no_init -threads 1 -exit flow/sta.tcl > $@.tmp 2>&1 || { tail -20 $@.tmp; exit 1; }
	mv $@.tmp $@

# signoff's command bench: worst setup and hold slack of the two corners, detailed-route violations,
# and cpu_s (the flow's build and both timing runs); a missing report or unparsed line exits non-zero.
flow-figures: build/flow/sta/slow.log build/flow/sta/fast.log flow/figures.py
	@python3 flow/figures.py build/flow
	@set -o pipefail; cat build/flow/cpu.txt build/flow/sta/slow.cpu build/flow/sta/fast.cpu | awk '{s += $$1 + $$2} END {printf "cpu_s = %.1f\n", s}'

# The synthesised sequencer's power from the routed database (flow/power.tcl, OpenSTA, nominal RC): at
# typical, 40 MHz, idle (only CLK40 toggles) and busy (10 % input toggles); leakage alone (clock
# stopped, as in power-down) from the fast and the 1.35 V, 125 C libraries. Figures for doc/design.md.
STDLIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell
FLOW_RES := build/flow/results/ihp-sg13g2/seq/base
flow-power: $(FLOW_ODB) flow/power.tcl
	@mkdir -p build/flow/power ; set -o pipefail ; \
	for run in typ_1p20V_25C,idle,p_typ_idle_uw,total typ_1p20V_25C,busy,p_typ_busy_uw,total \
	           fast_1p32V_m40C,idle,leak_fast_1p32V_m40C_nw,leak slow_1p35V_125C,idle,leak_slow_1p35V_125C_nw,leak ; do \
	  IFS=, read -r lib act name col <<< "$$run" ; log=build/flow/power/$${lib}_$$act.log ; \
	  HINREX_LIB=$(STDLIB)_$$lib.lib HINREX_ODB=$(FLOW_ODB) HINREX_SDC=flow/seq.sdc HINREX_SPEF=$(FLOW_RES)/6_final.spef \
	    HINREX_ACT=$$act openroad -no_init -threads 1 -exit flow/power.tcl > $$log 2>&1 || { tail $$log; exit 1; } ; \
	  awk -v n=$$name -v c=$$col '/^Total / {v = (c == "leak") ? $$4 * 1e9 : $$5 * 1e6; printf "%s = %.4g\n", n, v; f = 1} \
	    END {exit !f}' $$log || { echo "flow-power: no Total line in $$log" ; exit 1; } ; \
	done

# The routed netlist on the kit's standard-cell SPICE views, for the block bench seq_gates
# (benches/tb_seq_gates.sp) and the power-down and power benches: write_cdl, names made SPICE-safe,
# each net's routing capacitance from the flow's SPEF added (flow/spef_caps.py), the used cells'
# subcircuits appended.
STDSPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
build/flow/seq_gates.spice: $(FLOW_ODB) flow/cdl.tcl flow/spef_caps.py
	HINREX_ODB=$(FLOW_ODB) HINREX_CDL=build/flow/seq.cdl openroad -no_init -threads 1 -exit flow/cdl.tcl \
	  > build/flow/cdl.log 2>&1 || { tail build/flow/cdl.log; exit 1; }
	sed -e 's/\\\[/_/g; s/\\\]/_/g; s/\$$/_/g' build/flow/seq.cdl > $@.tmp
	python3 flow/spef_caps.py $(FLOW_RES)/6_final.spef $@.tmp seq
	cells=$$(grep -o 'sg13g2_[a-z0-9_]*' $@.tmp | sort -u | tr '\n' ' ') ; \
	awk -v want=" $$cells" 'tolower($$1) == ".subckt" {on = index(want, " " $$2 " ") > 0} \
	  on {print} tolower($$1) == ".ends" {on = 0}' $(STDSPICE) >> $@.tmp
	mv $@.tmp $@

# The behavioural model on the blocks' schematics at tt, no transistor run (about a CPU-minute): the gain
# row's 15 dB at 0.9 and 2.4 GHz and a stable loop; the planted model fault must fail it.
model-check:
	python3 model/bench.py --check

# Main job: the rx bench at tt, LO 2.4 GHz (gain, rejection, S11).
rx: layout extract
	signoff sim signoff/hinrex.toml rx --corner tt --at flo=2.4e9

# Tests: the measurement scripts' pytest cases, the sequencer's testbench, then a sign-off run of
# each configuration (the drawn cells first, then the whole macro); each ends with its verdict.
CONFIGS := signoff/lnta.toml signoff/mixer.toml signoff/lodrv.toml signoff/hinrex.toml

test: seq seq-tb flow build/flow/seq_gates.spice layout extract
	python3 -m pytest -q tests
	$(MAKE) -s signoff

# the pdown and power benches run the sequencer's routed netlist (build/flow/seq_gates.spice)
signoff: seq flow build/flow/seq_gates.spice layout extract
	@rc=0; for c in $(CONFIGS); do echo "signoff run $$c"; signoff run $$c || rc=1; done; exit $$rc

# Layout of the RF core: the kit's PCells placed and wired by layout/core.py, one GDS a cell (never
# committed), and a small picture of each for the block notes (committed).
LAYOUT_CELLS := mixer mixsw cmarr lodrv lnta
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)
build/layout/%.gds: layout/core.py cells/%.spice
	$(KLAYOUT) -r layout/core.py -rd cells=$*
build/layout/mixer.gds: cells/mixsw.spice cells/cmarr.spice

# The drawn cells' extraction as the whole-circuit rows simulate it: Magic's netlist (signoff extract,
# from each cell's own configuration) with each device's parallel fingers merged into one device of ng
# fingers, the form the kit's models are written for (doc/blocks/layout.md); every capacitor kept.
EXTRACT_CELLS := lnta lodrv mixsw cmarr
CONFIG_lnta := signoff/lnta.toml
CONFIG_lodrv := signoff/lodrv.toml
CONFIG_mixsw := signoff/mixer.toml
CONFIG_cmarr := signoff/mixer.toml
extract: $(EXTRACT_CELLS:%=build/merged/%.spice)
.SECONDEXPANSION:
build/extracted/%.spice: build/layout/%.gds $$(CONFIG_$$*)
	signoff extract $(CONFIG_$*) $*
.PRECIOUS: build/extracted/%.spice
build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@

layout-png: $(LAYOUT_CELLS:%=doc/img/layout_%.png)
doc/img/layout_%.png: build/layout/%.gds layout/png.py
	$(KLAYOUT) -r layout/png.py -rd cell=$*

# Crossed corners (outside CI): each block's shortest bench at the crossings of the specification's
# ranges (benches/blocks.toml); each run's printout in build/crossed/BENCH_CORNER.txt, summarised in
# doc/crossed_corners.md.
CROSSED_BENCHES := lnta lnta_wake lodrv lodet bias vcm bbgm dac int2_hold
CROSSED_CORNERS := ss_cold ff_hot_lowv ff_cold_highv ss_cold_highv ss_bcs ff_wcs
crossed: seq
	mkdir -p build/crossed
	for b in $(CROSSED_BENCHES); do for c in $(CROSSED_CORNERS); do echo "$$b $$c"; done; done | \
	  xargs -P 3 -n 2 sh -c 'case $$0 in lodrv|lodet) at="--at flo=2.5e9" ;; *) at="" ;; esac; \
	    signoff sim benches/blocks.toml $$0 --corner $$1 $$at --out build/crossed/run_$$0_$$1 \
	    > build/crossed/$$0_$$1.txt 2>&1 || echo "$$0 $$1: failed"'

# Second review, case 2, outside the sign-off run (about 23 CPU-minutes): the LO starting 0.8 us after
# en; prints t_us and ready_margin_us (ready must not rise before the gain has settled).
late-lo: seq layout extract
	signoff sim signoff/hinrex.toml wakeup --corner tt --at flo=0.9e9 --at tlos=0.8e-6 --out build/late-lo

# Datasheet curves (doc/curves.md), outside the sign-off run: whole-circuit runs at tt with the core
# extracted (rx and noise at eight LOs, the offset bench at two LOs and at half its tone level, one
# wake-up run; about 150 CPU-minutes, two at a time), then doc/curves.py draws doc/img/curve_*.png.
# A run is kept once made (its log in CURVES_RUNS/NAME.log): delete it to run it again.
CURVES_RUNS ?= build/curves
CURVE_LOS := 800 1000 1200 1500 1800 2100 2400 2500
# the NF curve's LOs: the rx curve's with the sign-off row's 0.9 GHz in place of 1.0 GHz
NOISE_LOS := 800 900 1200 1500 1800 2100 2400 2500
CURVE_SIMS := wakeup_900 $(CURVE_LOS:%=rx_%) $(NOISE_LOS:%=noise_%)
CURVE_OFFSETS := offset_900 offset_2400 offset_900_half offset_2400_half
curves: seq layout extract
	@$(MAKE) -s -k -j2 curves-runs; rc=$$?; \
	mkdir -p $(CURVES_RUNS)/layout && \
	for c in mixer lnta lodrv mixsw; do $(KLAYOUT) -r layout/png.py -rd cell=$$c -rd out=$(CURVES_RUNS)/layout; done && \
	python3 doc/curves.py $(CURVES_RUNS) && exit $$rc

curves-runs: $(CURVE_SIMS:%=$(CURVES_RUNS)/%.log) $(CURVE_OFFSETS:%=$(CURVES_RUNS)/%.log)
# BENCH_FLO-in-MHz: a whole-circuit bench of signoff/hinrex.toml at tt
$(CURVE_SIMS:%=$(CURVES_RUNS)/%.log): $(CURVES_RUNS)/%.log:
	mkdir -p $(CURVES_RUNS)
	b=$*; signoff sim signoff/hinrex.toml $${b%_*} --corner tt --at flo=$${b##*_}e6 \
	  --out $(CURVES_RUNS)/$* > $@.tmp 2>&1 && mv $@.tmp $@
# offset_FLO-in-MHz[_half]: benches/curves_offset.sp, _half with each tone 6 dB lower (linearity)
$(CURVE_OFFSETS:%=$(CURVES_RUNS)/%.log): $(CURVES_RUNS)/%.log:
	mkdir -p $(CURVES_RUNS)
	b=$*; b=$${b#offset_}; at=""; case $$b in *_half) b=$${b%_half}; at="--at pdbm=-53.02" ;; esac; \
	  signoff sim benches/curves.toml offset --corner tt --at flo=$${b}e6 $$at \
	  --out $(CURVES_RUNS)/$* > $@.tmp 2>&1 && mv $@.tmp $@

clean:
	rm -rf build
