# Hinrex: build and test entry points. Tools: ngspice 45 (with vlnggen), Verilator 5, signoff,
# the IHP SG13G2 kit under $(PDK_ROOT).
SHELL := /bin/bash
SEQ_SO := build/seq/seq_cosim.so
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

.PHONY: all seq seq-tb seq-figures rx test signoff clean layout extract layout-png crossed late-lo \
  curves curves-runs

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

# signoff's command bench: the testbench's counts as figures.
seq-figures: build/seq-tb/tb_seq
	@out=$$(build/seq-tb/tb_seq) ; rc=$$? ; \
	line=$$(grep -E '^seq: [0-9]+ passed, [0-9]+ failed$$' <<< "$$out") || { echo "$$out"; exit 1; } ; \
	p=$$(sed -E 's/^seq: ([0-9]+) passed.*/\1/' <<< "$$line") ; f=$$(sed -E 's/.* ([0-9]+) failed$$/\1/' <<< "$$line") ; \
	echo "passed = $$p" ; echo "failures = $$f" ; \
	[ $$rc -eq 0 ] || [ $$f -gt 0 ]

# Main job: the rx bench at tt, LO 2.4 GHz (gain, rejection, S11).
rx: layout extract
	signoff sim signoff/hinrex.toml rx --corner tt --at flo=2.4e9

# Tests: the measurement scripts' pytest cases, the sequencer's testbench, then a sign-off run of
# each configuration (the drawn cells first, then the whole macro); each ends with its verdict.
CONFIGS := signoff/lnta.toml signoff/mixer.toml signoff/lodrv.toml signoff/hinrex.toml

test: seq seq-tb layout extract
	python3 -m pytest -q tests
	$(MAKE) -s signoff

signoff: seq layout extract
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
CURVE_SIMS := wakeup_900 $(CURVE_LOS:%=rx_%) $(CURVE_LOS:%=noise_%)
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
