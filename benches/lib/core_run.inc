* The macro's transistors (hinrex_core) in their operating state: the sequencer's outputs held at
* their READY levels (bias_en, lo_en, dac_en high, pre low), en high. The deck sets dacon
* (1: DAC on, loop closed; 0: dac_en low, both DAC arrays cut, the loop open). Starts from the settled,
* precharged state: node M and integrator 2 at V_CM (vcm0) by .ic, the rest from the operating point.
* Used by the rx, image and power decks; wake-up with the sequencer acting is the wakeup deck's.
.param vcm0 = 0.3
vbias_en bias_en 0 {vdd}
vlo_en lo_en 0 {vdd}
vdac_en dac_en 0 {vdd * dacon}
vpre pre 0 0
ven en 0 {vdd}
xdut rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok vdd 0 hinrex_core
.ic v(xdut.mip)={vcm0} v(xdut.min)={vcm0} v(xdut.mqp)={vcm0} v(xdut.mqn)={vcm0}
+ v(outip)={vcm0} v(outin)={vcm0} v(outqp)={vcm0} v(outqn)={vcm0}
