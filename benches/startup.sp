Hinrex startup bench: bias core start-up time
.param mode = 0
.param lden = 0
.param ten = 1u
.param t0 = 0.5u
.param tramp = 10u
.option method=gear reltol=1e-4

* ---- supply: mode 0 settled; mode 1 ramps from 0 over tramp from t0
vsup vdd 0 pwl(0 {(1 - mode) * vdd} {t0} {(1 - mode) * vdd} {t0 + tramp} {vdd})
* ---- en: mode 0 rises at ten (100 ps edge); mode 1 held high, following the supply
vens enst 0 pwl(0 0 {ten} 0 {ten + 100p} {vdd})
ben en 0 v = {mode} > 0.5 ? v(vdd) : v(enst)
* ---- load enables: lden 0 the sequencer's BIAS state (all off), 1 on with the bias
bld lden 0 v = {lden} > 0.5 ? v(en) : 0
bpd pd 0 v = v(vdd) - v(lden)
bvcm vcm 0 v = v(vdd) / 4

xbias en vbn vb vbp vref bias_ok vdd 0 bias

* LNTA on vbn (feedback from the RF node as in the top level, pre low): RF port 50 ohm, AC-coupled,
* 200 fF pad; RF node 0.4 pF (switches and wiring)
xlnta rfin rf rf vbn vcm lden 0 vdd 0 lnta
cpad rfin 0 200f
rsrc rfin xs 50
cblk xs 0 10p
crf rf 0 0.4p

* two bbgm on vb: inputs at node M's level, outputs on integrator 2's 14 pF a side
bm m 0 v = v(vdd) / 4
xgmi m m oip oin vb pd vdd 0 bbgm
xgmq m m oqp oqn vb pd vdd 0 bbgm
coip oip 0 14p
coin oin 0 14p
coqp oqp 0 14p
coqn oqn 0 14p

* two dac3 on vref, code 0, outputs held at V_CM
xdaci 0 0 0 m m m m vref vcm lden vdd 0 dac3
xdacq 0 0 0 m m m m vref vcm lden vdd 0 dac3

.control
set num_threads=1
let tw = vector(4)
let ok = 1
let k = 0
foreach md 0 1
  foreach ld 0 1
    alterparam mode = $md
    alterparam lden = $ld
    reset
    save @n.xbias.xm1.nsg13_lv_nmos[ids] v(bias_ok)
    if $md = 0
      tran 1n 3u 0 1n
      let tev = 1u
      let tend = 3u
    else
      tran 10n 13.5u 0 10n
      let tev = 10.5u
      let tend = 13.5u
    end
    let ic = @n.xbias.xm1.nsg13_lv_nmos[ids]
    let ta = tend - 0.2u
    let tb = tend - 1u
    meas tran ifin avg ic from=$&ta to=$&tend
    meas tran imax max ic from=$&tb to=$&tend
    meas tran imin min ic from=$&tb to=$&tend
    let icore_ua = ifin * 1e6
    * guards: the core must have started and stayed within 0.5 % over the last microsecond
    if ifin < 1e-6
      echo "startup: mode $md loads $ld: core did not start (ifin = $&icore_ua uA): no figure"
      let ok = 0
    else
      if (imax - imin) > 0.005 * ifin
        echo "startup: mode $md loads $ld: core current not settled at the end: no figure"
        let ok = 0
      end
    end
    let tt = time
    let bad = (abs(ic - ifin) gt 0.05 * ifin) * (tt ge tev)
    let tlast = vecmax(bad * tt)
    if tlast >= tend - 1u
      echo "startup: mode $md loads $ld: still outside 5 % in the last microsecond: no figure"
      let ok = 0
    end
    let tk = max(tlast - tev, 0) * 1e6
    let tw[k] = tk
    echo "case mode $md loads $ld: icore_ua $&icore_ua, t $&tk us"
    let k = k + 1
  end
end
if ok = 1
  let t_en_us = max(tw[0], tw[1])
  let t_ramp_us = max(tw[2], tw[3])
  let t_us = max(t_en_us, t_ramp_us)
  echo "t_en_us = $&t_en_us"
  echo "t_ramp_us = $&t_ramp_us"
  echo "t_us = $&t_us"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
