* bbgm: pseudo-differential baseband transconductor with CMFF
.subckt bbgm inp inn outp outn vb pd vdd vss

* ---- power-down control and bias ---------------------------------------------------------------
XMpi  pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMni  pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
* gb: vb passed while pd is low (gate node only), grounded in power-down.
XMgbs gb pdb vb vss sg13_lv_nmos w=1u l=0.13u
XMgbo gb pd vss vss sg13_lv_nmos w=1u l=0.13u
* PMOS bias pbi: 10 uA from gb (1x the vb diode) into a 4u/1u PMOS diode (the vbp convention).
XMb1  pbi gb vss vss sg13_lv_nmos w=2u l=1u
XMb2  pbi pbi vdd vdd sg13_lv_pmos w=4u l=1u
XMpbo pbi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- replica and source regulator ------------------------------------------------------------
* Replica current 20 uA (2x pbi): vsr = V_CM,in + VSG(10 uA in 16u/0.5u).
XMrs  vsr pbi vdd vdd sg13_lv_pmos w=8u l=1u
XMr1  vss inp vsr vsr sg13_lv_pmos w=16u l=0.5u ng=2
XMr2  vss inn vsr vsr sg13_lv_pmos w=16u l=0.5u ng=2
* Error amplifier (NMOS pair at ~0.75 V, 10 uA tail): ox follows (vs - vsr). The pair is wide (weak
* inversion, VGS ~ 50 mV under a 4u pair) so that ot sits low enough for Mo2 to stay saturated under
* ox at 1.08 V (4u: 4 mV of VDS - VDSAT at ss_cold, 13 mV at ss_hot, and a 6 mV offset).
* vbrk: 0 V loop-break point of the regulator (sense side: gate only), for a voltage-injection
* stability bench (alter @v.X.vbrk[acmag]).
vbrk  vsn vs 0
XMo1  o1 vsn ot vss sg13_lv_nmos w=16u l=0.5u ng=4
XMo2  ox vsr ot vss sg13_lv_nmos w=16u l=0.5u ng=4
XMo3  o1 o1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XMo4  ox o1 vdd vdd sg13_lv_pmos w=4u l=0.5u
XMo5  ot gb vss vss sg13_lv_nmos w=2u l=1u
* Pass device: 0.78 mA at VSD 0.24 V (ss_cold, 1.08 V); 320u/0.13u keeps its VSG (and so ox) low
* enough for the amplifier's headroom at 1.08 V (160u: ox 0.52 V at ss_hot).
* Header Mhd (gate pd) stacks the pass device in power-down: the off leakage of 160u of PMOS alone
* (~3.3 nA/um at ff_hot) is 0.53 uA. On, 120u/0.13u at VSG = VDD drops ~20 mV at 0.8 mA.
XMhd  vdh pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12
XMpass vs ox vdh vdd sg13_lv_pmos w=320u l=0.13u ng=32
XMoxo ox pdb vdd vdd sg13_lv_pmos w=2u l=0.13u

* ---- transconductor ------------------------------------------------------------------------------
* M1/M2: gm2 = 4.8 mS at 280 uA (gm/ID ~ 17, 0.63 uA/um at L=0.5u, tt): W = 448u (28 x 16u units).
XM1   outp inp vs vs sg13_lv_pmos w=448u l=0.5u ng=56
XM2   outn inn vs vs sg13_lv_pmos w=448u l=0.5u ng=56
* CMFF: 2 units each (20 uA), sum 40 uA into Md (8u/1u, VGS ~ 0.4 V).
XMf1  dcm inp vs vs sg13_lv_pmos w=32u l=0.5u ng=4
XMf2  dcm inn vs vs sg13_lv_pmos w=32u l=0.5u ng=4
XMd   dcm dcm vss vss sg13_lv_nmos w=8u l=1u ng=4
* Sinks 8.25 x Md = 330 uA = M1 (280) + Mld (20) + Mlx (30); same 2u fingers as Md; L=1u keeps
* Vdsat ~ 0.12 V under the 0.3 V output.
XMs1  outp dcm vss vss sg13_lv_nmos w=66u l=1u ng=33
XMs2  outn dcm vss vss sg13_lv_nmos w=66u l=1u ng=33
* Loads: Mld 2 units (gm_d ~ 0.35 mS), Mlx ~3 units (gm_x ~ 0.5 mS): gm_x - gm_d cancels most of g_ds
* (sinks ro*I ~ 2.3 V, inputs ~ 6 V at 330 uA), and never all of it: 49u went negative at ss_cold
* (-216 kOhm, integrator 2 latched with the DAC off); 46u leaves 14-36 kOhm at the four corners.
XMld1 outp outp vs vs sg13_lv_pmos w=32u l=0.5u ng=4
XMld2 outn outn vs vs sg13_lv_pmos w=32u l=0.5u ng=4
XMlx1 outp outn vs vs sg13_lv_pmos w=46u l=0.5u ng=7
XMlx2 outn outp vs vs sg13_lv_pmos w=46u l=0.5u ng=7
* Power-down: outputs to vss (15 pF in ~100 ns needs only ~1 kOhm).
XMpo1 outp pd vss vss sg13_lv_nmos w=1u l=0.13u
XMpo2 outn pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends bbgm
