Hinrex stage1 bench: the open-loop first stage, switches running, DAC off
* The first stage on its own (the method's eqs. 21-27; design review R1): the macro at its operating
* point with dac_en low (both DAC arrays cut, the loop open), the LO running, a -35 dBm tone at
* flo + 5 MHz from the 50 ohm source, and a small test current (iinj, 20 uA peak) into the RF node at
* flo + 15 MHz. Over the 200 ns window from 60 ns on it prints:
*   gbb_db        open-loop G_BB at 5 MHz: 20 log10(|V(mip) - V(min)| / EMF), the weaker of I and Q
*   vrf_per_emf   the RF node's amplitude at flo + 5 MHz per EMF
*   zrf_run_ohm   |V(rf)/I| at flo + 15 MHz: the RF node's impedance with the switches running
*                 (LNTA output, R_f and source, in parallel with the N-path's in-band input impedance)
* The LNTA's stand-alone Z_RF (switches not running) is the LNTA bench's (benches/tb_lnta.sp).
* Design bench: not a sign-off row. Hand run: signoff sim signoff/blocks.toml BENCH --corner tt flo=2.4e9
.param pdbm = -35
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
