* The macro's transistors in their operating state, settled start
.param vcm0 = {vdd / 4}
vbias_en bias_en 0 {vdd}
vlo_en lo_en 0 {vdd}
vdac_en dac_en 0 {vdd * dacon}
vpre pre 0 0
ven en 0 {vdd}
xdut rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok por_n rdy_q rdy vdd 0
+ hinrex_core
* the sequencer is not in these runs: its ready input to the READY gate held low
vrdyq rdy_q 0 0
* operating point with the LO held low (tlos = 1 ns, lohigh = 0): all four switches on, so the LNTA
* servo settles node M with the DAC's common-mode residue in; node M is only a start guess
.nodeset v(xdut.mip)={vcm0} v(xdut.min)={vcm0} v(xdut.mqp)={vcm0} v(xdut.mqn)={vcm0}
* integrator 2 has no DC point of its own under the static code (the b2 loop is sampled): held at V_CM
.ic v(outip)={vcm0} v(outin)={vcm0} v(outqp)={vcm0} v(outqn)={vcm0}
