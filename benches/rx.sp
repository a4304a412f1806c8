Hinrex rx bench: gain, rejection and S11
.param pdbm = -35
.param qper = 2.5n
.param dacon = 1
.param lorun = 1
.param tlos = 1n
.param lohigh = 0
.param tone2 = 1
.param tmx = 25p
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc

.include $ROOT/benches/lib/core_run.inc
.csparam flo = {flo}
.csparam vemf = {vemf}
.csparam tmx = {tmx}

.control
set num_threads=1
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(rfin) i(vim) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
tran 2.5p 260n 60n $&tmx
linearize
source $ROOT/benches/lib/settled.ctl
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
* no figure unless node M is settled at V_CM
if settled > 0.5
  echo "gain_db = $&gain_db"
  echo "rej_db = $&rej_db"
  echo "s11_db = $&s11_db"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
