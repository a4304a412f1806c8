* por: power-on clear. por_n = en AND (VDD has passed the release level V_rel since the last reset).
* The release level is a PMOS threshold: MP (V_SG = VDD) drives its current into rppd R_D, and the
* cell releases when I_MP(VDD) R_D reaches the threshold of the inverter on d (about 0.45 VDD).
* MP runs near its zero-temperature-coefficient density, so V_rel = V_SG(I_trip) holds within
* 0.71-0.94 V over the nine corners (doc/blocks/por.md). A latch keeps the release, and MP is then
* switched off: no static current but the arm detector's. The arm detector (MC into rhigh R_C)
* holds the latch reset while VDD is below about 0.5 V or en is low, so the latch cannot start
* released. Device figures: benches/por_dev.sp; cell: benches/tb_por.sp.
.subckt por en por_n vdd vss
* --- enable inverter ---
XMI1 enb en vss vss sg13_lv_nmos w=0.15u l=0.13u         ; drives MC's gate (35 fF) in < 1 ns
XMI2 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* --- arm detector: c rises once MC's current fills R_C to VDD/2 ---
XMC c enb vdd vdd sg13_lv_pmos w=1u l=4u                 ; V/(2 R_C) = 0.23 uA at 1.1 V: 0.9 uA/sq, V_SG 0.47 V (tt, por_dev): armed near 0.5 V
XRC c vss vss rhigh w=0.5u l=744u                        ; 1620 sq x 1360 + heads = 2.4 MOhm: 0.5 uA static at 1.2 V (0.85 uA ff_hot)
XCIN cb c vss vss sg13_lv_nmos w=0.15u l=0.13u           ; cb = not c: high (held) until armed
XCIP cb c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* --- release detector: d = I_MP R_D ---
XMP d g vdd vdd sg13_lv_pmos w=2u l=4u                   ; 4.7 uA at release = 9.4 uA/sq: V_SG 0.82 V (tt), gm/ID 3.7/V, near the PMOS zero-TC density (por_dev); WL = 8 um2 for matching
XRD d vss vss rppd w=0.5u l=160u                         ; 316 sq x 260 = 81 kOhm: I_trip = 0.37 V / 81 k; rppd: +-10 %, 170 ppm/K (rhigh's +-25 % would move V_rel +-60 mV)
XM1N db d m1 vss sg13_lv_nmos w=3u l=0.13u              ; threshold about 0.45 VDD: MP saturated at release (V_SD 0.45 V); 5x the minimum
*                                                          area: sigma(V_rel) 8 -> 4 mV (tb_por_mc, tt); its leakage (about 11 nA ff_hot) only with en high
XM1S m1 en vss vss sg13_lv_nmos w=3u l=0.13u              ; cuts XM1N's leakage with en low
XM1P db d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XFBA fa g vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; feedback path cut with MP once released
XFBB d db fa vdd sg13_lv_pmos w=0.15u l=1u               ; weak (W/L 0.15) extra pull-up once db falls: a clean crossing on slow ramps
XDBK db c vdd vdd sg13_lv_pmos w=0.15u l=0.13u           ; holds db high until armed (no set request while the logic is slow); weak: XM1N overrides it
XM2N r db vss vss sg13_lv_nmos w=0.3u l=0.13u            ; r = set request
XM2P r db vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* --- latch: l = 1 released; lb = not l ---
XLAN l lb vss vss sg13_lv_nmos w=0.3u l=0.13u
XLAP l lb vdd vdd sg13_lv_pmos w=0.15u l=0.13u           ; half of XLBP: lb's side wins the race at power-up
XLBN lb l lbn vss sg13_lv_nmos w=0.15u l=0.13u           ; two in series: weak against XMR at any VDD
XLBN2 lbn l vss vss sg13_lv_nmos w=0.15u l=0.13u
XLBP lb l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMR lb c vdd vdd sg13_lv_pmos w=1u l=0.13u               ; reset while c is low (VDD < arm level, or en low): 12x the XLBN stack at 0.3 V, 4x at 1.2 V (por_dev)
XSET lb r sn vss sg13_lv_nmos w=2u l=0.13u               ; set: the stack drives 2.4x XMR (por_dev), so en rising before c is up still sets
XSEN sn en vss vss sg13_lv_nmos w=2u l=0.13u             ; no set path with en low (its leakage cut by the stack)
* --- MP control: g = NAND(en, k), k = NAND(l, c): MP on with en, off once released and armed ---
XKN1 k l kn vss sg13_lv_nmos w=0.3u l=0.13u
XKN2 kn c vss vss sg13_lv_nmos w=0.3u l=0.13u
XKP1 k l vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XKP2 k c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGN1 g en gn vss sg13_lv_nmos w=0.3u l=0.13u             ; pulls MP's gate (8 um2, about 70 fF) down in about 1 ns
XGN2 gn k vss vss sg13_lv_nmos w=0.3u l=0.13u
XGP1 g en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XGP2 g k vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* --- output: por_n = NOR3(enb, lb, cb) = en AND l AND c; each input is high (held) at power-up ---
XON1 por_n enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XON2 por_n lb vss vss sg13_lv_nmos w=0.3u l=0.13u
XON3 por_n cb vss vss sg13_lv_nmos w=0.3u l=0.13u
XOP1 o1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u          ; three in series: 10 fF in < 1 ns at 0.7 V
XOP2 o2 cb o1 vdd sg13_lv_pmos w=0.6u l=0.13u
XOP3 por_n lb o2 vdd sg13_lv_pmos w=0.6u l=0.13u
.ends por
