* Bench environment of the specification's measurement conditions (How each figure is measured,
* Common). Included by the decks; the deck instantiates the DUT as xdut with the nets below.
* Parameters from signoff: vdd, flo. From the deck: pdbm (tone power, dBm), tone2 (1 = second tone
* at flo + 100 MHz on, 0 = off), lorun, lohigh and tlos (LO running, held, or started late; below).
*
* Nets: rfin, loip loin loqp loqn, fbi2 fbi1 fbi0, fbq2 fbq1 fbq0, clk40, outip outin outqp outqn,
* vdd (the macro's supply only), 0.

* Tolerances of every deck that includes this file: gear, reltol = 1e-2, and trtol kept at 7 with the
* XSPICE quantizer and sequencer in the circuit (xtrtol; ngspice otherwise drops trtol to 1). The rx
* bench at tt, 2.4 GHz, gave the same gain, rejection and S11 within 0.02 dB at reltol = 1e-2, 3e-3
* and 1e-3 (docs: failures, simulation cost). KLU: the same figures, 11 % less CPU (rx, tt).
* The image bench's residue of I and Q needs a shorter step than the others' 25 ps (12 ps: its deck;
* doc/failures.md 60).
.options method=gear reltol=1e-2 xtrtol=7 klu

* ---- supply of the macro (its current is the measured one; the bench elements below have their own)
vdd vdd 0 {vdd}

* ---- RF source: EMF (ideal) + 50 ohm, ideal DC block, 200 fF at the port.
* vemf = peak EMF of a tone of pdbm available power: P = vemf^2 / (8 R).
.param vemf = {sqrt(8 * 50 * 1e-3 * 10 ** (pdbm / 10))}
.param f1 = {flo + 5e6}
.param f2 = {flo + 100e6}
vemf1 s1 0 sin(0 {vemf} {f1})
vemf2 s2 s1 sin(0 {vemf * tone2} {f2})
rsrc s2 x1 50
cblk x1 x2 1
* vim measures the current into the port (pad capacitance and macro)
vim x2 rfin 0
cpad rfin 0 200f

* ---- LO: four ideal clocks, 0 to vdd, 50% duty, 30 ps 10-90% edges, I+ at 0, Q+ at 90, I- at 180,
* Q- at 270 degrees.
* lorun (0: held at lohigh * vdd), lohigh, tlos: held before tlos, blended in over 30 ps after it.
* The closed-loop decks hold all four low until 1 ns: every pulse high, node M on the RF node.
.param lo0 = {lohigh * vdd}
* Breakpoint-free ideal clocks: v = vdd/2 (1 + tanh(s sin(w t - k pi/2))), s set so that the
* 10-90% edge is 30 ps: s = 2 atanh(0.8) / (2 pi flo 30 ps).
.param lsk = {2 * 1.0986 / (2 * 3.14159265 * flo * 30p)}
bloip loip 0 v = {lo0} + ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time))) - {lo0}) * {lorun} * max(0, min(1, (time - {tlos}) / 30e-12))
bloqp loqp 0 v = {lo0} + ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi / 2))) - {lo0}) * {lorun} * max(0, min(1, (time - {tlos}) / 30e-12))
bloin loin 0 v = {lo0} + ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - pi))) - {lo0}) * {lorun} * max(0, min(1, (time - {tlos}) / 30e-12))
bloqn loqn 0 v = {lo0} + ({vdd} / 2 * (1 + tanh({lsk} * sin(2 * pi * {flo} * time - 3 * pi / 2))) - {lo0}) * {lorun} * max(0, min(1, (time - {tlos}) / 30e-12))

* The two bench clocks below are breakpoint-free, as the LO is: a pulse source's corners are breakpoints,
* and each cuts the next steps to a tenth (17 % less CPU on the rx run at tt, doc/design.md, section 11).
* ---- 40 MHz reference clock, 0 to vdd (edges kept off the quantizer's edges): rising through vdd/2 at
* 3.05 ns + k 25 ns, falling 12.5 ns later, 100 ps 10-90% edges: s = 2 atanh(0.8) / (2 pi 40 MHz 100 ps)
bclk40 clk40 0 v = {vdd} / 2 * (1 + tanh(87.4 * sin(2 * pi * 40e6 * (time - 3.05e-9))))

* ---- quantizer clock, 400 MHz (qper = 2.5 ns), -1 to 1: samples where it rises through zero, at
* 1.25 ns + k qper, 20 ps edges (s as above); a qper of 1 s gives the one edge of an idle quantizer
bqclk qclk 0 v = tanh({2 * 1.0986 * qper / (2 * 3.14159265 * 20e-12)} * sin(2 * pi / {qper} * (time - 1.25e-9)))

* ---- 3-bit quantizers closing the I and Q loops
xqi outip outin qclk fbi2 fbi1 fbi0 quant3
xqq outqp outqn qclk fbq2 fbq1 fbq0 quant3

* ---- output loads: a copy of the macro's baseband transconductor on each pair, biased from bench
* sources (vb diode of the bias convention: sg13_lv_nmos W=2u L=1u at 10 uA), fed from vddl.
vddl vddl 0 {vdd}
ibl vddl vbl 10u
xmbl vbl vbl 0 0 sg13_lv_nmos w=2u l=1u
vpdl pdl 0 0
xldi outip outin lip lin vbl pdl vddl 0 bbgm
xldq outqp outqn lqp lqn vbl pdl vddl 0 bbgm
vlip lip 0 0.3
vlin lin 0 0.3
vlqp lqp 0 0.3
vlqn lqn 0 0.3

* ---- Ideal 3-bit quantizer: 7 thresholds at (j - 4) delta, j = 1..7, symmetric about zero,
* delta = 200 mV / 7 (full scale +-100 mV differential); code = thresholds exceeded (0..7), binary
* out; sampled on the rising clock edge, code valid 0.5 ns after it (flop 0.48 ns + half of a 37.5 ps
* ramp), 30 ps 10-90% code edges, 0/vdd levels, starting at code 4 (100). The analog side is one
* continuous difference (no jumps for the solver); comparison, encoding and sampling are XSPICE
* digital elements, every delay set (1 ps gates and bridges, 0.48 ns flops).
.subckt quant3 inp inn clk d2 d1 d0
bvd vd 0 v = v(inp) - v(inn)
aq1 [vd] [t1] qc1
aq2 [vd] [t2] qc2
aq3 [vd] [t3] qc3
aq4 [vd] [t4] qc4
aq5 [vd] [t5] qc5
aq6 [vd] [t6] qc6
aq7 [vd] [t7] qc7
aqck [clk] [eclk] qc4
* thermometer -> binary: b2 = t4, b1 = t6 | t2 & !t4, b0 = t7 | t5 & !t6 | t3 & !t4 | t1 & !t2
an2 t2 n2 qinv
an4 t4 n4 qinv
an6 t6 n6 qinv
aa1 [t2 n4] b1a qand
ao1 [t6 b1a] e1 qor
aa2 [t5 n6] b0a qand
aa3 [t3 n4] b0b qand
aa4 [t1 n2] b0c qand
ao2 [t7 b0a b0b b0c] e0 qor
aff2 t4 eclk null null o2 o2b qff2
aff1 e1 eclk null null o1 o1b qff
aff0 e0 eclk null null o0 o0b qff
aqout [o2 o1 o0] [d2 d1 d0] qdac
.param delta = {0.2 / 7}
.model qc1 adc_bridge(in_low={-3 * delta} in_high={-3 * delta} rise_delay=1p fall_delay=1p)
.model qc2 adc_bridge(in_low={-2 * delta} in_high={-2 * delta} rise_delay=1p fall_delay=1p)
.model qc3 adc_bridge(in_low={-1 * delta} in_high={-1 * delta} rise_delay=1p fall_delay=1p)
.model qc4 adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model qc5 adc_bridge(in_low={1 * delta} in_high={1 * delta} rise_delay=1p fall_delay=1p)
.model qc6 adc_bridge(in_low={2 * delta} in_high={2 * delta} rise_delay=1p fall_delay=1p)
.model qc7 adc_bridge(in_low={3 * delta} in_high={3 * delta} rise_delay=1p fall_delay=1p)
.model qinv d_inverter(rise_delay=1p fall_delay=1p)
.model qand d_and(rise_delay=1p fall_delay=1p)
.model qor d_or(rise_delay=1p fall_delay=1p)
.model qff d_dff(clk_delay=0.48n set_delay=0.48n reset_delay=0.48n rise_delay=1p fall_delay=1p ic=0)
.model qff2 d_dff(clk_delay=0.48n set_delay=0.48n reset_delay=0.48n rise_delay=1p fall_delay=1p ic=1)
.model qdac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=37.5p t_fall=37.5p)
.ends quant3
