Hinrex rx bench: conversion gain, rejection and S11 from one closed-loop transient
* Specification, How each figure is measured: gain, reject, s11. Two -35 dBm tones at flo + 5 MHz and
* flo + 100 MHz; I and Q loops closed by the bench's 3-bit 400 MHz quantizers; each output pair loaded
* by a copy of the baseband transconductor. The macro runs in its operating state from a settled,
* precharged start (benches/lib/core_run.inc); the coherent window is the 200 ns from 60 ns on (one period of 5 MHz,
* twenty of 100 MHz, a whole number of LO cycles at 0.9 and 2.4 GHz).
* Prints gain_db (the weaker of I and Q), rej_db (the smaller of I and Q), s11_db, and each path's.
.param pdbm = -35
.param dacon = 1
.param lorun = 1
.param tlos = 0
.param lohigh = 1
.param tone2 = 1
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc

.include $ROOT/benches/lib/core_run.inc
.csparam flo = {flo}
.csparam vemf = {vemf}

.control
set num_threads=1
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(rfin) i(vim)
tran 2.5p 260n 60n 10p
linearize
let t = time
let di = v(xdut.mip) - v(xdut.min)
let dq = v(xdut.mqp) - v(xdut.mqn)
* single-bin DFT amplitudes (peak) over the 200 ns window
let w5 = 2 * pi * 5e6
let w100 = 2 * pi * 100e6
let ai5 = 2 * sqrt(mean(di * cos(w5 * t)) ^ 2 + mean(di * sin(w5 * t)) ^ 2)
let aq5 = 2 * sqrt(mean(dq * cos(w5 * t)) ^ 2 + mean(dq * sin(w5 * t)) ^ 2)
let ai100 = 2 * sqrt(mean(di * cos(w100 * t)) ^ 2 + mean(di * sin(w100 * t)) ^ 2)
let aq100 = 2 * sqrt(mean(dq * cos(w100 * t)) ^ 2 + mean(dq * sin(w100 * t)) ^ 2)
let gain_i_db = 20 * log10(ai5 / vemf)
let gain_q_db = 20 * log10(aq5 / vemf)
let rej_i_db = gain_i_db - 20 * log10(ai100 / vemf)
let rej_q_db = gain_q_db - 20 * log10(aq100 / vemf)
let gain_db = gain_i_db
if gain_q_db < gain_i_db
  let gain_db = gain_q_db
end
let rej_db = rej_i_db
if rej_q_db < rej_i_db
  let rej_db = rej_q_db
end
* S11 at flo + 5 MHz from the reflected wave at RFIN: a = (V + 50 I)/2, b = (V - 50 I)/2
let wr = 2 * pi * (flo + 5e6)
let vr = mean(v(rfin) * cos(wr * t))
let vi = mean(v(rfin) * sin(wr * t))
let ir = mean(i(vim) * cos(wr * t))
let ii = mean(i(vim) * sin(wr * t))
let s11_db = 20 * log10(sqrt((vr - 50 * ir) ^ 2 + (vi - 50 * ii) ^ 2) / sqrt((vr + 50 * ir) ^ 2 + (vi + 50 * ii) ^ 2))
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
echo "rej_i_db = $&rej_i_db"
echo "rej_q_db = $&rej_q_db"
echo "gain_db = $&gain_db"
echo "rej_db = $&rej_db"
echo "s11_db = $&s11_db"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
