* dac3: 3-bit current-steering feedback DAC, one path
.subckt dac3 d0 d1 d2 m_p m_n i2_p i2_n vref vcm en vdd vss

* ---- enable and bias -------------------------------------------------------------------------
* enb = not en (minimum inverter; leakage at ff_hot ~ 3.7 nA/um x 0.3 um).
XMenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMenn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* nb: Mna's gate = vref passed while en is high (gate node only, no DC current), else grounded.
XMpass nb en vref vss sg13_lv_nmos w=1u l=0.13u
XMnbo  nb enb vss vss sg13_lv_nmos w=1u l=0.13u
* Mna copies the reference (same W/L as the vref diode) into the PMOS diode. Its drain sits where the
* sinks' drains sit, V_CM less one switch drop, so the NMOS channel-length modulation (ro*I ~ 2.3 V at
* VDS 0.3 V) gives sources and sinks the same error: Mnsw is a b2 sink switch at the b2 density, and
* the cascode Mcn holds its top at V_CM: Mvc, at Mcn's density and with its source on vcm, sets
* vc = V_CM + VGS(Mcn).
XMna  na nb vss vss sg13_lv_nmos w=2u l=1u
XMnsw nc en na vss sg13_lv_nmos w=1u l=0.13u
XMcn  pb vc nc vss sg13_lv_nmos w=8u l=1u ng=8
XMvc  vc vc vcm vss sg13_lv_nmos w=1u l=1u
XMvcp vc pb vdd vdd sg13_lv_pmos w=4u l=8u
* Start-up: with en high and no current in the PMOS diode, su falls (1 uA copy of nb against no PMOS
* current), sd rises and Mus pulls pb (and its 1.4 pF) down; once the diode carries about half its
* current, Mup (1/4 of the diode) lifts su over Mun and Mus lets go. su is held high while en is low.
XMup  su pb vdd vdd sg13_lv_pmos w=2u l=2u
XMun  su nb vss vss sg13_lv_nmos w=0.5u l=2.5u
XMuo  su en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMsdp sd su vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMsdn sd su vss vss sg13_lv_nmos w=0.15u l=0.13u
XMus  pb sd vss vss sg13_lv_nmos w=1u l=0.5u
* PMOS diode, L=2u (ro*I ~ 15-20 V: 2 % from its 0.6 V to the sources' 0.9 V of VSD). 8u/2u
* carries 10 uA at VSG ~ 0.56 V, Vdsat ~ 0.12 V: leaves 0.45 V of the 0.78 V (ss_cold) for the switch.
XMpd  pb pb vdd vdd sg13_lv_pmos w=8u l=2u
* en low: pb to vdd (sources off); 1u/0.13u pull-up.
XMpbo pb en vdd vdd sg13_lv_pmos w=1u l=0.13u
* Bias decoupling: the switching source drains kick pb through Cgd; pb sits behind ~1/gm of a 10 uA
* diode (~5-10 kOhm), so a kick would decay over tens of ns. 1.4 pF (30u x 30u cap_cmim) against
* ~0.1 pF of Cgd keeps the kick under 1/4 LSB. nbl needs none: 7.2 pF of sink gates.
XCpb  pb vdd cap_cmim w=30u l=30u

* ---- sink reference nbl: a local diode at the sinks' L = 4u (matching area), 40 uA --------------
* Mpl: copy of pb (= a b2 source); Mplsw stacks it off with en low. Mcl (4x Mcn, gate vc) and Mnlsw
* (a b2 switch) hold Mnl's drain where the sinks' drains sit, as for Mna.
XMpl   pl pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMplsw nbl enb pl vdd sg13_lv_pmos w=8u l=0.13u
XMcl   nbl vc ncl vss sg13_lv_nmos w=32u l=1u ng=32
XMnlsw ncl en nlm vss sg13_lv_nmos w=4u l=0.13u
XMnl   nlm nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMnblo nbl enb vss vss sg13_lv_nmos w=1u l=0.13u

* ---- code gating: e_k = d_k and en ---------------------------------------------------------
* In power-down the modulator's code may keep toggling (the bench's quantizer keeps sampling);
* without this gate the decoder and the 14 cell drivers switch with it: 1.2 uA a DAC at ff_hot,
* measured in the pdown bench (docs: failures). NAND2 with en on the NMOS next to vss, so a toggling
* d_k moves no internal node while en is low; inverter sized for the decoder's first gates
* (about 5 fF): 1.2u/0.6u.
XMe0a e0b d0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe0b e0b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe0c e0b d0 e0s vss sg13_lv_nmos w=0.6u l=0.13u
XMe0d e0s en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe0e e0 e0b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMe0f e0 e0b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe1a e1b d1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe1b e1b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe1c e1b d1 e1s vss sg13_lv_nmos w=0.6u l=0.13u
XMe1d e1s en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe1e e1 e1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMe1f e1 e1b vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe2a e2b d2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe2b e2b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe2c e2b d2 e2s vss sg13_lv_nmos w=0.6u l=0.13u
XMe2d e2s en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe2e e2 e2b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMe2f e2 e2b vss vss sg13_lv_nmos w=0.6u l=0.13u

* ---- binary-to-thermometer decoder (static CMOS; g_j = not t_j), on the gated code e2 e1 e0 -------------------------------
* Small devices (0.3-0.9u N, 0.6-1.2u P) keep the en-low leakage and the code power small.
* g1 = NOR3(d0,d1,d2)
XMg1p1 g1a e0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg1p2 g1b e1 g1a vdd sg13_lv_pmos w=1.2u l=0.13u
XMg1p3 g1  e2 g1b vdd sg13_lv_pmos w=1.2u l=0.13u
XMg1n1 g1  e0 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMg1n2 g1  e1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMg1n3 g1  e2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* g2 = NOR2(d1,d2)
XMg2p1 g2a e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg2p2 g2  e2 g2a vdd sg13_lv_pmos w=1.2u l=0.13u
XMg2n1 g2  e1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMg2n2 g2  e2 vss vss sg13_lv_nmos w=0.3u l=0.13u
* g3 = AOI21: not(d2 + d1 d0)
XMg3p1 g3a e1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg3p2 g3a e0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg3p3 g3  e2 g3a vdd sg13_lv_pmos w=1.2u l=0.13u
XMg3n1 g3  e2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMg3n2 g3  e1 g3b vss sg13_lv_nmos w=0.6u l=0.13u
XMg3n3 g3b e0 vss vss sg13_lv_nmos w=0.6u l=0.13u
* g4 = not d2 (delay padded by a series device to look like the 2-input gates)
XMg4p1 g4a vss vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg4p2 g4  e2  g4a vdd sg13_lv_pmos w=1.2u l=0.13u
XMg4n1 g4  e2  vss vss sg13_lv_nmos w=0.3u l=0.13u
* g5 = OAI21: not(d2 (d1 + d0))
XMg5p1 g5  e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg5p2 g5  e1 g5a vdd sg13_lv_pmos w=1.2u l=0.13u
XMg5p3 g5a e0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMg5n1 g5  e2 g5b vss sg13_lv_nmos w=0.6u l=0.13u
XMg5n2 g5b e1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMg5n3 g5b e0 vss vss sg13_lv_nmos w=0.6u l=0.13u
* g6 = NAND2(d2,d1)
XMg6p1 g6  e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg6p2 g6  e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg6n1 g6  e2 g6a vss sg13_lv_nmos w=0.6u l=0.13u
XMg6n2 g6a e1 vss vss sg13_lv_nmos w=0.6u l=0.13u
* g7 = NAND3(d2,d1,d0)
XMg7p1 g7  e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg7p2 g7  e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg7p3 g7  e0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMg7n1 g7  e2 g7a vss sg13_lv_nmos w=0.9u l=0.13u
XMg7n2 g7a e1 g7b vss sg13_lv_nmos w=0.9u l=0.13u
XMg7n3 g7b e0 vss vss sg13_lv_nmos w=0.9u l=0.13u

* ---- unary cell 1 ----------------------------------------------------------------------------
* Drivers: u1 = not g1 (= t1); tb1 = not u1; t1 = u1 through an always-on transmission
* gate, so t and tb each see one stage after u1 and cross together (load ~ 10 fF of switch gates).
XMu1p u1 g1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu1n u1 g1 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb1p tb1 u1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb1n tb1 u1 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt1p t1 vss u1 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt1n t1 vdd u1 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_1  sp1_1 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_1 m_p tb1 sp1_1 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_1 m_n t1  sp1_1 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_1  sk1_1 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_1 m_n t1  sk1_1 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_1 m_p tb1 sk1_1 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_1  sp2_1 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_1 i2_p tb1 sp2_1 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_1 i2_n t1  sp2_1 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_1  sk2_1 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_1 i2_n t1  sk2_1 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_1 i2_p tb1 sk2_1 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 2 ----------------------------------------------------------------------------
* Drivers: u2 = not g2 (= t2); tb2 = not u2; t2 = u2 through an always-on transmission
* gate, so t and tb each see one stage after u2 and cross together (load ~ 10 fF of switch gates).
XMu2p u2 g2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu2n u2 g2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb2p tb2 u2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb2n tb2 u2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt2p t2 vss u2 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt2n t2 vdd u2 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_2  sp1_2 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_2 m_p tb2 sp1_2 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_2 m_n t2  sp1_2 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_2  sk1_2 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_2 m_n t2  sk1_2 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_2 m_p tb2 sk1_2 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_2  sp2_2 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_2 i2_p tb2 sp2_2 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_2 i2_n t2  sp2_2 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_2  sk2_2 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_2 i2_n t2  sk2_2 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_2 i2_p tb2 sk2_2 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 3 ----------------------------------------------------------------------------
* Drivers: u3 = not g3 (= t3); tb3 = not u3; t3 = u3 through an always-on transmission
* gate, so t and tb each see one stage after u3 and cross together (load ~ 10 fF of switch gates).
XMu3p u3 g3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu3n u3 g3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb3p tb3 u3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb3n tb3 u3 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt3p t3 vss u3 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt3n t3 vdd u3 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_3  sp1_3 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_3 m_p tb3 sp1_3 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_3 m_n t3  sp1_3 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_3  sk1_3 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_3 m_n t3  sk1_3 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_3 m_p tb3 sk1_3 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_3  sp2_3 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_3 i2_p tb3 sp2_3 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_3 i2_n t3  sp2_3 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_3  sk2_3 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_3 i2_n t3  sk2_3 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_3 i2_p tb3 sk2_3 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 4 ----------------------------------------------------------------------------
* Drivers: u4 = not g4 (= t4); tb4 = not u4; t4 = u4 through an always-on transmission
* gate, so t and tb each see one stage after u4 and cross together (load ~ 10 fF of switch gates).
XMu4p u4 g4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu4n u4 g4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb4p tb4 u4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb4n tb4 u4 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt4p t4 vss u4 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt4n t4 vdd u4 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_4  sp1_4 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_4 m_p tb4 sp1_4 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_4 m_n t4  sp1_4 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_4  sk1_4 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_4 m_n t4  sk1_4 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_4 m_p tb4 sk1_4 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_4  sp2_4 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_4 i2_p tb4 sp2_4 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_4 i2_n t4  sp2_4 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_4  sk2_4 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_4 i2_n t4  sk2_4 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_4 i2_p tb4 sk2_4 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 5 ----------------------------------------------------------------------------
* Drivers: u5 = not g5 (= t5); tb5 = not u5; t5 = u5 through an always-on transmission
* gate, so t and tb each see one stage after u5 and cross together (load ~ 10 fF of switch gates).
XMu5p u5 g5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu5n u5 g5 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb5p tb5 u5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb5n tb5 u5 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt5p t5 vss u5 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt5n t5 vdd u5 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_5  sp1_5 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_5 m_p tb5 sp1_5 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_5 m_n t5  sp1_5 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_5  sk1_5 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_5 m_n t5  sk1_5 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_5 m_p tb5 sk1_5 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_5  sp2_5 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_5 i2_p tb5 sp2_5 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_5 i2_n t5  sp2_5 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_5  sk2_5 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_5 i2_n t5  sk2_5 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_5 i2_p tb5 sk2_5 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 6 ----------------------------------------------------------------------------
* Drivers: u6 = not g6 (= t6); tb6 = not u6; t6 = u6 through an always-on transmission
* gate, so t and tb each see one stage after u6 and cross together (load ~ 10 fF of switch gates).
XMu6p u6 g6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu6n u6 g6 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb6p tb6 u6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb6n tb6 u6 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt6p t6 vss u6 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt6n t6 vdd u6 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_6  sp1_6 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_6 m_p tb6 sp1_6 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_6 m_n t6  sp1_6 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_6  sk1_6 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_6 m_n t6  sk1_6 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_6 m_p tb6 sk1_6 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_6  sp2_6 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_6 i2_p tb6 sp2_6 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_6 i2_n t6  sp2_6 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_6  sk2_6 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_6 i2_n t6  sk2_6 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_6 i2_p tb6 sk2_6 vss sg13_lv_nmos w=4u l=0.13u

* ---- unary cell 7 ----------------------------------------------------------------------------
* Drivers: u7 = not g7 (= t7); tb7 = not u7; t7 = u7 through an always-on transmission
* gate, so t and tb each see one stage after u7 and cross together (load ~ 10 fF of switch gates).
XMu7p u7 g7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMu7n u7 g7 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMb7p tb7 u7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMb7n tb7 u7 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMt7p t7 vss u7 vdd sg13_lv_pmos w=2.4u l=0.13u
XMt7n t7 vdd u7 vss sg13_lv_nmos w=1.2u l=0.13u
* b1 (10 uA = b2/4, doc/design.md section 12): source 8u/2u = the PMOS diode, sink 6u/4u = 1/4 of Mnl
XMs1_7  sp1_7 pb vdd vdd sg13_lv_pmos w=8u l=2u
XMsp1_7 m_p tb7 sp1_7 vdd sg13_lv_pmos w=2u l=0.13u
XMsn1_7 m_n t7  sp1_7 vdd sg13_lv_pmos w=2u l=0.13u
XMk1_7  sk1_7 nbl vss vss sg13_lv_nmos w=6u l=4u
XMkn1_7 m_n t7  sk1_7 vss sg13_lv_nmos w=1u l=0.13u
XMkp1_7 m_p tb7 sk1_7 vss sg13_lv_nmos w=1u l=0.13u
* b2 (40 uA): 4x both; switches 4x wider (same drop). Sink 24u/4u = Mnl: 12x the area of 8u/1u for INL.
XMs2_7  sp2_7 pb vdd vdd sg13_lv_pmos w=32u l=2u ng=4
XMsp2_7 i2_p tb7 sp2_7 vdd sg13_lv_pmos w=8u l=0.13u
XMsn2_7 i2_n t7  sp2_7 vdd sg13_lv_pmos w=8u l=0.13u
XMk2_7  sk2_7 nbl vss vss sg13_lv_nmos w=24u l=4u ng=4
XMkn2_7 i2_n t7  sk2_7 vss sg13_lv_nmos w=4u l=0.13u
XMkp2_7 i2_p tb7 sk2_7 vss sg13_lv_nmos w=4u l=0.13u
.ends dac3
