* Hinrex top level: assembles the blocks of cells/ (never listed as a cell).
*
* hinrex_core holds every transistor of the macro: LNTA, LO gating and drivers, mixer with node-M
* capacitors, two baseband transconductors, integrator 2's capacitors, two feedback DACs, bias,
* V_CM with precharge, and the CLK40 clock gate. Its control pins (bias_en lo_en pre dac_en in,
* bias_ok cm_ok lo_ok clk_g out) are the wake-up sequencer's.
* hinrex is the macro: hinrex_core plus the sequencer (rtl/seq.sv), which runs as RTL through
* d_cosim with Verilator until it is synthesised; the deck defines the model seq_rtl
* (d_cosim of build/seq/seq_cosim.so). The bridges model the standard cells' levels with 10 ps
* delays; the logic draws no supply current in simulation, so the benches add its Liberty figure.
*
* Port order as the architecture's table: fbi2 fbi1 fbi0 is fbi[2:0] (MSB first).

.subckt hinrex_core rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok vdd vss

* ---- bias and V_CM
xbias bias_en vbn vb vbp vref bias_ok vdd vss bias
xvcm bias_en pre vcm cm_sense cm_ok mip min mqp mqn outip outin outqp outqn vdd vss vcm

* ---- power-down of the baseband nodes follows lo_en (released when precharge starts)
* pd = not lo_en: minimum inverter; its NMOS leaks with VDS = vdd in power-down (0.15 um wide).
xmpdp pd lo_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmpdn pd lo_en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ---- RF path: LNTA drives the RF node, four switches commutate it into node M
xlnta rfin rf vbn vcm lo_en vdd vss lnta
xlo loip loin loqp loqn lo_en gip gqp gin gqn lo_ok vdd vss lodrv
xmix rf gip gqp gin gqn mip mqp min mqn pd vss mixer

* ---- baseband: node M -> gm2 -> integrator 2 (outputs), DACs close the loop.
* bbgm is inverting (PMOS inputs): v(mip) up -> current into outip down. The quantizer code rises
* with v(outip) - v(outin); the b2 array's _p side (more current at a high code) goes to outin, so
* the b2 loop around integrator 2 is negative. The b1 array's _p side goes to min: in band the b1
* current then adds to node M's signal (T0 = -0.13 at 2.4 GHz, tt), because the first stage's
* open-loop gain G_BB is only 15.6 dB at 2.4 GHz on this kit and T0 >= 0 cannot meet the gain row
* with margin; |T0| < 1 keeps node M's net conductance positive (docs: design, first stage).
xgmi mip min outip outin vb pd vdd vss bbgm
xgmq mqp mqn outqp outqn vb pd vdd vss bbgm
xdaci fbi0 fbi1 fbi2 min mip outin outip vref vcm dac_en vdd vss dac3
xdacq fbq0 fbq1 fbq2 mqn mqp outqn outqp vref vcm dac_en vdd vss dac3

* integrator 2 capacitors, C_2 = 14 pF a side (docs: design, integrator 2): 3 x 39.5 um x 39.5 um
* cap_cmim at 1.5 fF/um2 = 4.7 pF each.
xc2ip outip vss cap_cmim w=39.5u l=39.5u m=3
xc2in outin vss cap_cmim w=39.5u l=39.5u m=3
xc2qp outqp vss cap_cmim w=39.5u l=39.5u m=3
xc2qn outqn vss cap_cmim w=39.5u l=39.5u m=3

* ---- CLK40 clock gate (glitch-free): a latch, transparent while clk40 is low, holds en; the
* clock passes through NAND + inverter only while the latched enable is high. In power-down
* only clk40's own inverter (ckb) toggles; no flop is clocked.
xck1 ckb clk40 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xck2 ckb clk40 vss vss sg13_lv_nmos w=0.15u l=0.13u
* tristate input stage: xb = not en while clk40 is low
xl1 l1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl2 xb clk40 l1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl3 xb ckb l2 vss sg13_lv_nmos w=0.15u l=0.13u
xl4 l2 en vss vss sg13_lv_nmos w=0.15u l=0.13u
* inverter: enl = latched enable
xl5 enl xb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl6 enl xb vss vss sg13_lv_nmos w=0.15u l=0.13u
* keeper tristate: xb = not enl while clk40 is high
xl7 k1 enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xl8 xb ckb k1 vdd sg13_lv_pmos w=0.3u l=0.13u
xl9 xb clk40 k2 vss sg13_lv_nmos w=0.15u l=0.13u
xl10 k2 enl vss vss sg13_lv_nmos w=0.15u l=0.13u
* NAND(clk40, enl): clk40 on the output-side NMOS so that its toggling moves no internal node
* while enl is low.
xg1 gb clk40 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg2 gb enl vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xg3 gb clk40 g1 vss sg13_lv_nmos w=0.3u l=0.13u
xg4 g1 enl vss vss sg13_lv_nmos w=0.3u l=0.13u
xg5 clk_g gb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xg6 clk_g gb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends hinrex_core

.subckt hinrex rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn ready vdd vss
xcore rfin loip loin loqp loqn fbi2 fbi1 fbi0 fbq2 fbq1 fbq0 en clk40
+ outip outin outqp outqn bias_en lo_en pre dac_en clk_g bias_ok cm_ok lo_ok vdd vss hinrex_core
* wake-up sequencer (rtl/seq.sv) as RTL: in = {clk, en, bias_ok, cm_ok, lo_ok},
* out = {bias_en, lo_en, pre, dac_en, ready}
aseqin [clk_g en bias_ok cm_ok lo_ok] [d_clk d_en d_bok d_cok d_lok] seq_adc
aseq [d_clk d_en d_bok d_cok d_lok] [d_bias_en d_lo_en d_pre d_dac_en d_ready] seq_rtl
aseqout [d_bias_en d_lo_en d_pre d_dac_en d_ready] [bias_en lo_en pre dac_en ready] seq_dac
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.ends hinrex
