Hinrex stage1 bench: open-loop first stage
.param pdbm = -35
.param qper = 2.5n
.param lorun = 1
.param tlos = 0
.param lohigh = 1
.param tone2 = 0
.param iinj = 20u
.param dacon = 0
.include $ROOT/cells/hinrex.spice
.include $ROOT/benches/lib/env.inc
.include $ROOT/benches/lib/core_run.inc
.param f3 = {flo + 15e6}
iinj 0 xdut.rf sin(0 {iinj} {f3})
.csparam flo = {flo}
.csparam vemf = {vemf}
.csparam iinj = {iinj}

.control
set num_threads=1
save v(xdut.mip) v(xdut.min) v(xdut.mqp) v(xdut.mqn) v(xdut.rf)
tran 2.5p 260n 60n 10p
linearize
let t = time
let di = v(xdut.mip) - v(xdut.min)
let dq = v(xdut.mqp) - v(xdut.mqn)
let w5 = 2 * pi * 5e6
let ai5 = 2 * sqrt(mean(di * cos(w5 * t)) ^ 2 + mean(di * sin(w5 * t)) ^ 2)
let aq5 = 2 * sqrt(mean(dq * cos(w5 * t)) ^ 2 + mean(dq * sin(w5 * t)) ^ 2)
let gbb_i_db = 20 * log10(ai5 / vemf)
let gbb_q_db = 20 * log10(aq5 / vemf)
let gbb_db = gbb_i_db
if gbb_q_db < gbb_i_db
  let gbb_db = gbb_q_db
end
let w1 = 2 * pi * (flo + 5e6)
let w3 = 2 * pi * (flo + 15e6)
let vrf_per_emf = 2 * sqrt(mean(v(xdut.rf) * cos(w1 * t)) ^ 2 + mean(v(xdut.rf) * sin(w1 * t)) ^ 2) / vemf
let zrf_run_ohm = 2 * sqrt(mean(v(xdut.rf) * cos(w3 * t)) ^ 2 + mean(v(xdut.rf) * sin(w3 * t)) ^ 2) / iinj
echo "gbb_i_db = $&gbb_i_db"
echo "gbb_q_db = $&gbb_q_db"
echo "gbb_db = $&gbb_db"
echo "vrf_per_emf = $&vrf_per_emf"
echo "zrf_run_ohm = $&zrf_run_ohm"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
