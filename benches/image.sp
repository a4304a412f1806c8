Hinrex image bench: image rejection, one mismatch sample
.param pdbm = -35
.param qper = 2.5n
.param dacon = 1
.param lorun = 1
.param tlos = 1n
.param lohigh = 0
.param tone2 = 0
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
* step limit 12 ps (the other closed-loop decks take 25 ps): with 25 ps the integration error puts a
* phase error of about 5 degrees between I and Q, and sample 6 read 26.41 dB; the same draw reads
* 44.2 / 50.4 / 53.6 dB at 16 / 12 / 8 ps (reltol 1e-2) and 52.1 dB at 25 ps with reltol 1e-3, for
* 1.0 / 1.2 / 1.6 / 3.7 times the CPU of the 25 ps run (doc/failures.md 60)
.param tmx = 12p
.include $ROOT/benches/lib/core_run.inc
.csparam vemf = {vemf}
.csparam tmx = {tmx}

.control
set num_threads=1
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(xdut.vcm) v(outip) v(outin) v(outqp) v(outqn)
tran 2.5p 260n 60n $&tmx
linearize
source $ROOT/benches/lib/settled.ctl
let t = time
let di = v(xdut.mip) - v(xdut.min)
let dq = v(xdut.mqp) - v(xdut.mqn)
let w5 = 2 * pi * 5e6
let ic = mean(di * cos(w5 * t))
let is = mean(di * sin(w5 * t))
let qc = mean(dq * cos(w5 * t))
let qs = mean(dq * sin(w5 * t))
* z = I + jQ; Z(+f) = mean(z e^-jwt), Z(-f) = mean(z e^+jwt)
let z_p5 = sqrt((ic + qs) ^ 2 + (qc - is) ^ 2)
let z_m5 = sqrt((ic - qs) ^ 2 + (qc + is) ^ 2)
let irr_db = 20 * log10(z_m5 / z_p5)
* conversion gain as the rx bench defines it: peak node-M amplitude at 5 MHz over the EMF, weaker of
* I and Q (project row gain_samples: the gain over mismatch)
let gain_i_db = 20 * log10(2 * sqrt(ic ^ 2 + is ^ 2) / vemf)
let gain_q_db = 20 * log10(2 * sqrt(qc ^ 2 + qs ^ 2) / vemf)
let gain_db = gain_i_db
if gain_q_db < gain_i_db
  let gain_db = gain_q_db
end
* offset at the quantizer input: integrator 2's differential DC over the window, worse of I and Q
let qoff_i_mv = 1e3 * mean(v(outip) - v(outin))
let qoff_q_mv = 1e3 * mean(v(outqp) - v(outqn))
let qoff_mv = abs(qoff_i_mv)
if abs(qoff_q_mv) > qoff_mv
  let qoff_mv = abs(qoff_q_mv)
end
* the 5 MHz DFT sums of each path, for the I/Q complex gains (benches/image_iq.py)
echo "ic = $&ic"
echo "is = $&is"
echo "qc = $&qc"
echo "qs = $&qs"
echo "z_p5 = $&z_p5"
echo "z_m5 = $&z_m5"
echo "qoff_i_mv = $&qoff_i_mv"
echo "qoff_q_mv = $&qoff_q_mv"
echo "gain_i_db = $&gain_i_db"
echo "gain_q_db = $&gain_q_db"
* no figure unless node M is settled at V_CM
if settled > 0.5
  echo "irr_db = $&irr_db"
  echo "qoff_mv = $&qoff_mv"
  echo "gain_db = $&gain_db"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
