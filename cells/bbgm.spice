* bbgm: pseudo-differential baseband transconductor with CMFF
.subckt bbgm inp inn outp outn vb pd vdd vss

* ---- power-down control and bias ---------------------------------------------------------------
XMpi  pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMni  pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
* vb: not used (port kept for the top level); every current here comes from the PTAT/R loop below.
* PTAT/R loop: Ma against Mb (K = 8, own well) over Rg, both at 1/10 of M1's current density (weak
* inversion): I = n Ut ln(K)/Rg. gm2 = I x (gm/ID of M1) then holds over temperature (doc/blocks/bbgm.md).
XMa   pa pa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMbk  xg pa xr xr sg13_lv_pmos w=320u l=0.5u ng=32
XRg   xr vdd vdd rppd w=1u l=122u
* Mbsw: cuts Mb's off leakage in power-down (in series, saturated Mb above it: no effect on the loop).
XMbsw xg pdb nl vss sg13_lv_nmos w=2u l=0.13u
* NMOS mirror, cascoded (gates vcn, from a copy of Ma): nl, pa, pbi and ot differ by up to 0.5 V.
XMvcp vcn pa vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMvcd vcn vcn vss vss sg13_lv_nmos w=2u l=10u
XMn1b n1m nl vss vss sg13_lv_nmos w=2u l=4u
XMn1t nl vcn n1m vss sg13_lv_nmos w=4u l=1u
XMn2b n2m nl vss vss sg13_lv_nmos w=2u l=4u
XMn2t pa vcn n2m vss sg13_lv_nmos w=4u l=1u
* Start-up: st, held up by a weak PMOS while the loop is dead, pulls pa and pbi low; a cascoded 4x copy
* of Mn1 (it conducts only with both nl and vcn up: a dead loop can leave nl floating high) pulls st down.
XMst  pa st vss vss sg13_lv_nmos w=2u l=0.13u
XMst2 pbi st vss vss sg13_lv_nmos w=0.5u l=0.13u
XMstp st pd vdd vdd sg13_lv_pmos w=0.15u l=2u
XMstt st vcn stm vss sg13_lv_nmos w=16u l=1u ng=4
XMstn stm nl vss vss sg13_lv_nmos w=8u l=4u ng=4
XMsto st pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XMpao pa pdb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMnlo nl pd vss vss sg13_lv_nmos w=0.5u l=0.13u
* PMOS bias pbi: 4x the loop current (10 uA at tt) into a PMOS diode, L=2u (L=4u: 3 pF, 150 ns to start).
XMb1b b1m nl vss vss sg13_lv_nmos w=8u l=4u ng=4
XMb1t pbi vcn b1m vss sg13_lv_nmos w=16u l=1u ng=4
XMb2  pbi pbi vdd vdd sg13_lv_pmos w=16u l=2u ng=4
XMpbo pbi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- replica and source regulator ------------------------------------------------------------
* Replica current 20 uA (2x pbi; Mrs has 0.29 V of VSD at 1.08 V): vsr = V_CM,in + VSG(10 uA in 16u/0.5u).
XMrs  vsr pbi vdd vdd sg13_lv_pmos w=32u l=2u ng=8
XMr1  rd inp vsr vsr sg13_lv_pmos w=16u l=0.5u ng=2
XMr2  rd inn vsr vsr sg13_lv_pmos w=16u l=0.5u ng=2
* Replica drains on an NMOS diode near the output level (M1's VSD, not vs - 0: 4 % of ratio at L=0.5u).
XMrd  rd rd vss vss sg13_lv_nmos w=16u l=1u ng=8
* Error amplifier (NMOS pair, tail 4x the loop current): ox follows (vs - vsr). Gain is only ~12, so
* its loads Mo3/Mo4 copy the pass device (L = 0.13u, same density, same header drop via Mh3/Mh4):
* o1 then sits where ox must, and the offset vs - vsr stays within -0.5..+1.6 mV over corners.
* vbrk: 0 V loop-break point of the regulator (sense side: gate only), for a voltage-injection
* stability bench (alter @v.X.vbrk[acmag]).
vbrk  vsn vs 0
XMo1  o1 vsn ot vss sg13_lv_nmos w=32u l=0.5u ng=8
XMo2  ox vsr ot vss sg13_lv_nmos w=32u l=0.5u ng=8
XMo3  o1 o1 h3 vdd sg13_lv_pmos w=3u l=0.13u
XMo4  ox o1 h4 vdd sg13_lv_pmos w=3u l=0.13u
XMh3  h3 pd vdd vdd sg13_lv_pmos w=0.75u l=0.13u
XMh4  h4 pd vdd vdd sg13_lv_pmos w=0.75u l=0.13u
* Tail 4x the loop current (PTAT like the pass device's load): Mo3/Mo4 stay at the pass device's density.
XMo5b t5m nl vss vss sg13_lv_nmos w=8u l=4u ng=4
XMo5t ot vcn t5m vss sg13_lv_nmos w=16u l=1u ng=4
* Pass device: 0.8 mA; 480u/0.13u keeps its VSG (and so ox) low enough for the amplifier's headroom
* at 1.08 V (320u: Mo2 at 0.1 V of VDS and 3 mV of offset at ss_hot).
* Header Mhd (gate pd) stacks the pass device in power-down: the off leakage of 160u of PMOS alone
* (~3.3 nA/um at ff_hot) is 0.53 uA. On, 120u/0.13u at VSG = VDD drops ~20 mV at 0.8 mA.
XMhd  vdh pd vdd vdd sg13_lv_pmos w=120u l=0.13u ng=12
XMpass vs ox vdh vdd sg13_lv_pmos w=480u l=0.13u ng=48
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
