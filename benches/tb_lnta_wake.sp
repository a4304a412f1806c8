* lnta_wake bench: LNTA and precharge at wake-up
.param tbe=100n
Vdd vdd 0 {vdd}
Vbe bias_en 0 pwl(0 0 {tbe} 0 {tbe+50p} {vdd})
Vck clk 0 pulse(0 {vdd} 3n 100p 100p 12.4n 25n)
X2 bias_en vbn vb vbp vref bok vdd 0 bias
X1 rfin rf rf vbn vcm lo_en pre vdd 0 lnta
Xv bias_en pre vcm vcm cms cmok m m m m o1 o2 o3 o4 pbus pbus vdd 0 vcm
Rs src 0 50
Cblk src rfin 1
Cpad rfin 0 200f
Csw rf 0 200f
Rm rf m 20
Cm m 0 280p
co1 o1 0 17p
co2 o2 0 17p
co3 o3 0 17p
co4 o4 0 17p
* sequencer emulation (rtl/seq.sv, SETTLE and READY left out)
abr [clk bok cmok] [dclk dbok dcok] adcb
af1 dbok dclk null null b1 nb1 dff
af2 b1 dclk null null b2 nb2 dff
af3 b2 dclk null null ps nps dff
ac1 dcok dclk null null c1 nc1 dff
ac2 c1 dclk null null c2 nc2 dff
aqa [c2 ps ndone] dq dand3
aq1 dq dclk null null s1 ns1 dff
aq2 s1 dclk null null s2 ns2 dff
aa3 [dq s1 s2] d3a dand3
aor [d3a done] d3 dor
ao4 d3 dclk null null done ndone dff
aap [ps ndone] dpre dand2
abo [ps dpre] [lo_en pre] dacb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=50p t_fall=50p)
.model dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p ic=0)
.model dand3 d_and(rise_delay=10p fall_delay=10p)
.model dor d_or(rise_delay=10p fall_delay=10p)
.model dand2 d_and(rise_delay=10p fall_delay=10p)
.ic v(m)=0 v(rf)=0 v(o1)=0 v(o2)=0 v(o3)=0 v(o4)=0
.options method=gear reltol=1e-3
.control
set num_threads=1
save v(lo_en) v(pre) v(cmok) v(m) v(rf) v(vcm) v(x1.so) v(cms) v(bok) v(o1)
tran 0.5n 2u uic
let t_lo = -1
let t_pe = -1
meas tran t_lo when v(lo_en)=0.5 rise=1
meas tran t_pe when v(pre)=0.5 fall=1
if t_pe < 0
  echo "tb_lnta_wake: pre never ended (cm_ok never held on three clocks): no figure"
  quit
end
let t_pre_ns = (t_pe - t_lo)*1e9
meas tran vm_end find v(m) at=t_pe
meas tran vc_end find v(vcm) at=t_pe
let dm_end_mv = (vm_end - vc_end)*1e3
meas tran vm_min min v(m) from=t_pe to=2u
meas tran vm_max max v(m) from=t_pe to=2u
meas tran vm_fin avg v(m) from=1.9u to=2u
meas tran vc_fin avg v(vcm) from=1.9u to=2u
meas tran so_fin avg v(x1.so) from=1.9u to=2u
meas tran so_lo find v(x1.so) at=t_lo
meas tran so_end find v(x1.so) at=t_pe
let dm_lo_mv = (vm_min - vc_fin)*1e3
let dm_hi_mv = (vm_max - vc_fin)*1e3
let dm_fin_mv = (vm_fin - vc_fin)*1e3
let dso_pre_mv = (so_lo - so_fin)*1e3
let dso_end_mv = (so_end - so_fin)*1e3
let em = abs(v(m) - vm_fin)
let t_set = t_lo
meas tran t_set when em=3m cross=last
let t_m3_ns = (t_set - t_lo)*1e9
echo "t_pre_ns = $&t_pre_ns"
echo "dm_end_mv = $&dm_end_mv"
echo "dm_after_lo_mv = $&dm_lo_mv"
echo "dm_after_hi_mv = $&dm_hi_mv"
echo "dm_final_mv = $&dm_fin_mv"
echo "so_final_v = $&so_fin"
echo "dso_pre_start_mv = $&dso_pre_mv"
echo "dso_pre_end_mv = $&dso_end_mv"
echo "t_m_3mv_ns = $&t_m3_ns"
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
