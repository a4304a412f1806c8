# Hinrex: build and test entry points. Tools: ngspice 45 (with vlnggen), Verilator 5, signoff,
# the IHP SG13G2 kit under $(PDK_ROOT).
SHELL := /bin/bash
SEQ_SO := build/seq/seq_cosim.so
VERILATOR_FLAGS := --binary --timing -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL

.PHONY: all seq seq-tb seq-figures rx test signoff clean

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
rx:
	signoff sim signoff/hinrex.toml rx --corner tt --at flo=2.4e9

# Tests: the sequencer's testbench, then the whole sign-off run (its last line is the verdict).
test: seq seq-tb
	signoff run signoff/hinrex.toml

signoff: seq
	signoff run signoff/hinrex.toml

clean:
	rm -rf build
