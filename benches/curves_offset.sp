Hinrex offset bench: gain against tone offset
.param pdbm = -47
.param qper = 2.5n
.param dacon = 1
.param lorun = 1
.param tlos = 1n
.param lohigh = 0
.param tone2 = 0
.param tmx = 25p
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc

.include $ROOT/benches/lib/core_run.inc
* tones at flo + 10 ... 200 MHz, pdbm each (flo + 5 MHz is env.inc's): EMF vemf as its Norton
* current vemf / 50 into x1; Schroeder phases -180 k (k - 1) / 12 degrees (low crest factor)
.param ik = {vemf / 50}
it10 0 x1 sin(0 {ik} {flo + 10e6} 0 0 -30)
it15 0 x1 sin(0 {ik} {flo + 15e6} 0 0 -90)
it20 0 x1 sin(0 {ik} {flo + 20e6} 0 0 -180)
it30 0 x1 sin(0 {ik} {flo + 30e6} 0 0 -300)
it40 0 x1 sin(0 {ik} {flo + 40e6} 0 0 -450)
it50 0 x1 sin(0 {ik} {flo + 50e6} 0 0 -630)
it70 0 x1 sin(0 {ik} {flo + 70e6} 0 0 -840)
it100 0 x1 sin(0 {ik} {flo + 100e6} 0 0 -1080)
it130 0 x1 sin(0 {ik} {flo + 130e6} 0 0 -1350)
it160 0 x1 sin(0 {ik} {flo + 160e6} 0 0 -1650)
it200 0 x1 sin(0 {ik} {flo + 200e6} 0 0 -1980)
.csparam flo = {flo}
.csparam vemf = {vemf}
.csparam tmx = {tmx}
.csparam pdbm = {pdbm}

.control
set num_threads=1
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
tran 2.5p 260n 60n $&tmx
linearize
source $ROOT/benches/lib/settled.ctl
let t = time
let di = v(xdut.mip) - v(xdut.min)
let dq = v(xdut.mqp) - v(xdut.mqn)
echo "pdbm = $&pdbm"
* single-bin DFT (peak amplitude) at each offset over the 200 ns window (one 5 MHz period)
if settled > 0.5
  foreach f 5 10 15 20 30 40 50 70 100 130 160 200
    let w = 2 * pi * $f * 1e6
    let ai = 2 * sqrt(mean(di * cos(w * t)) ^ 2 + mean(di * sin(w * t)) ^ 2)
    let aq = 2 * sqrt(mean(dq * cos(w * t)) ^ 2 + mean(dq * sin(w * t)) ^ 2)
    let gi = 20 * log10(ai / vemf)
    let gq = 20 * log10(aq / vemf)
    echo "gain_i_$f = $&gi"
    echo "gain_q_$f = $&gq"
  end
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
