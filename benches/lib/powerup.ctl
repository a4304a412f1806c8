*ng_script
* Power-up check of one transient of benches/powerup.sp (sourced after each case's tran; a script,
* not a circuit, so the deck's circuit stays loaded).
* Needs: tstop (the run's planned end) and vset (the supply's final value) as vectors; the run's
* v(vdd), v(ready) and v(bias_en).
* Sets: pu_valid (1 when the run reached tstop, VDD ended within 1 % of vset and bias_en ended high:
* the sequencer left OFF, so a clear that never released fails here), pu_hi_ns (time READY spent
* above vset / 2, the level a reader on the 1.2 V supply takes as high; left-point sum on the step
* grid), pu_vmax (READY's highest level).
.control
* fail closed: pu_valid is 1 only when every check below could be made and passed; the figures are
* left undefined when the vectors are missing
let pu_valid = 0
unlet pu_hi_ns pu_vmax pu_c1 pu_c2 pu_c3
let pu_t = time
let pu_n = length(pu_t)
let pu_n1 = pu_n - 1
let pu_n2 = pu_n - 2
let pu_vd = v(vdd)
let pu_rd = v(ready)
let pu_be = v(bias_en)
let pu_vh = vset / 2
let pu_c1 = pu_t[pu_n1] ge tstop * 0.9999
let pu_c2 = abs(pu_vd[pu_n1] - vset) le 0.01 * vset
let pu_c3 = pu_be[pu_n1] ge pu_vh
if pu_c1 = 0
  echo "powerup: the transient stopped early"
end
if pu_c2 = 0
  echo "powerup: the supply did not reach its final value"
end
if pu_c3 = 0
  echo "powerup: bias_en low at the end: the sequence did not start"
end
let pu_hi = pu_rd gt pu_vh
let pu_dt = pu_t[1,$&pu_n1] - pu_t[0,$&pu_n2]
let pu_h0 = pu_hi[0,$&pu_n2]
let pu_hi_ns = mean(pu_dt * pu_h0) * pu_n1 * 1e9
let pu_vmax = vecmax(pu_rd)
let pu_valid = pu_c1 * pu_c2 * pu_c3
.endc
