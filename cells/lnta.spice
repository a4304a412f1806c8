* lnta: inverter low-noise transconductance amplifier with resistive-feedback input match
* Ports: rfin  RF input (gates, AC-coupled; R_f to rfout), rfout  drains, DC-coupled to the mixer switches,
*        vbn   NMOS gate bias from the constant-gm bias core (replica of MN at its current density and L),
*        vcm   common-mode reference (0.3 V), en  enable (high = on), vdd, vss.
* gm1 = gmn + gmp: MN at ~46 uA/um (L = 0.13u, VDS = 0.3 V), 6.0 mA -> gmn 43.8 mS (tt); MP (cascoded by MC)
* carries the same current at gm/ID ~ 6.5 -> gmp ~ 33 mS. MP's gate DC comes from a 1:90 replica diode
* (MPR) fed by a 1:87 NMOS replica at vbn (MNR) plus a servo trim (MNT): an integrator OTA compares rfout/2
* with vcm/2 and sets the trim so that rfout's DC equals vcm. The servo is the only DC loop on rfout and
* node M's common mode; the replica puts MP within ~25 % of its current at once, so the servo only trims.
.subckt lnta rfin rfout vbn vcm en vdd vss
* --- core inverter (second cut). V_oc/EMF = K/(G R_s + K R_s Y_f), K = (gm1 - Y_f)/(g_ds + Y_f + jwC_out),
* Y_f = 1/R_f + jwC_gd(MN): at 2.4 GHz C_out (0.2 pF switches + drains) and MN's C_gd Miller set the limit,
* not r_o; so MN runs at high current density (least C_gd and drain per mS), MP is cascoded (its C_gd
* leaves the feedback path, its g_ds drops ~20x), R_f is raised to the S11 limit ---
XMN rfout gn vss vss sg13_lv_nmos w=130u l=0.13u ng=65   ; 6.0 mA / 46 uA/um at tt (gm/ID ~7.3): C_gd ~56 fF, 0.7x the first cut
XMC rfout gc xp vdd sg13_lv_pmos w=180u l=0.13u ng=90    ; cascode, gate at vss when on: node xp = VSG ~ 0.78 V, MP VSD ~ 0.42 V
XMP xp gp vdd vdd sg13_lv_pmos w=180u l=0.13u ng=90      ; 6.0 mA / 33 uA/um (gm/ID ~5.6, gmp 33.9 mS at tt)
* --- AC coupling of the gates: MN sees C_gs + C_gd (1+A) ~ 0.6 pF, so it gets 10 pF; MP (no Miller) 5 pF ---
XCN gn rfin cap_cmim w=82u l=82u                        ; 1.5 fF/um2 * 82u * 82u = 10 pF: gate swing 0.94
XCP gp rfin cap_cmim w=58u l=58u                        ; 5.0 pF vs ~0.15 pF: 0.97
* --- feedback resistor: largest R_f that keeps S11 <= -10 dB at 2.4 GHz for in-band A = 6 ---
XRF rfout rfin vss rppd w=2u l=4.5u                     ; 260 ohm/sq * 2.25 sq + heads ~ 610 ohm
* --- cascode gate: vss when on (AC ground through 2 pF), vdd in power-down (stacks MP's leakage) ---
XMG1 gc en vss vss sg13_lv_nmos w=2u l=0.13u ng=1       ; ~0.5 kOhm to vss; with XCG the gate stays quiet at RF
XMG2 gc en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XCG gc vss cap_cmim w=37u l=37u                         ; 2 pF >> C_gs(MC) 0.15 pF
* --- gate bias resistors: 10 kOhm >> 50 ohm source (0.5 % noise), tau = 10k * 10.6 pF = 106 ns (MN) for wake-up ---
XRBN vbn gn vss rppd w=0.5u l=19u                       ; 38 sq * 260 = 9.9 kOhm
XRBP gpb gp vss rppd w=0.5u l=19u                       ; 9.9 kOhm
* --- PMOS gate bias: replica diode 1:90 of MP, fed by NMOS replica at vbn plus servo trim ---
XMPR gpb gpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; one MP finger: I(MP) = 90 I(MPR)
XMNR gpb vbn nr vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; 1:108 of MN: ~70 % of I(MPR) at tt, the servo trims the rest
XMNT gpb so nr vss sg13_lv_nmos w=12u l=1u ng=2        ; servo trim (12-50 uA over corners): wide, so VGS <= 0.45 V keeps the OTA output pair saturated
XMNE nr en vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; replica branch cut in power-down
* --- servo: rfout and vcm halved by rhigh dividers (inputs at 0.15 V, PMOS pair headroom at ss_cold) ---
XRS1 rfout sen vss rhigh w=0.5u l=74u                   ; 148 sq * 1360 = 200 kOhm, isolates RF
XRS2 sen vss vss rhigh w=0.5u l=74u
XRC1 vcm ref vss rhigh w=0.5u l=74u
XRC2 ref vss vss rhigh w=0.5u l=74u
XCS sen vss cap_cmim w=12u l=12u                        ; 0.22 pF: pole 100k*0.22p -> 7 MHz, kills RF
* PMOS pair (weak/moderate inversion, body at its source): sen on the output side so that rfout up -> so down
XM1 x1 ref tl tl sg13_lv_pmos w=2u l=2u                 ; ~1.25 uA, gm ~ 15 uS
XM2 so sen tl tl sg13_lv_pmos w=2u l=2u
XM3 x1 x1 vss vss sg13_lv_nmos w=1u l=4u
XM4 so x1 vss vss sg13_lv_nmos w=1u l=4u
XM5 tl pb vdd vdd sg13_lv_pmos w=2u l=2u                ; tail = 1x bias branch
XM6 pb pb vdd vdd sg13_lv_pmos w=2u l=2u
XM7 pb vbn n7 vss sg13_lv_nmos w=0.6u l=8u              ; 1.9-2.7 uA from vbn (tracks the bias core)
XM8 n7 en vss vss sg13_lv_nmos w=0.6u l=0.13u           ; cut in power-down
XCC so vss cap_cmim w=60u l=60u                         ; 5.4 pF integrator: servo closed-loop BW 0.19-0.81 MHz
* --- power-down: NMOS gate to vss, PMOS gate to vdd, servo output to vss, OTA bias off ---
XMI1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPD1 gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPD2 gpb en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPD3 so enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPD4 pb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends lnta
