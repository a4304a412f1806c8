* lnta: inverter LNTA with resistive-feedback match and common-mode servo
.subckt lnta rfin rfout fb vbn vcm en pre vdd vss
* ---- core inverter: MN at high current density, MP cascoded (doc/blocks/lnta.md) ----
XMN rfout gn vss vss sg13_lv_nmos w=130u l=0.13u ng=65   ; 6.0 mA at 46 uA/um (tt): least C_gd per mS
XMC rfout gc xp xp sg13_lv_pmos w=360u l=0.13u ng=180    ; 2x MP, body at source: VSG 0.68 V at ss_hot leaves MP VDSAT + 65 mV
XMP xp gp vdd vdd sg13_lv_pmos w=180u l=0.13u ng=90      ; 6.0 mA, gm/ID ~5.6 (gmp 34 mS at tt)
* ---- AC coupling of the gates ----
XCN gn rfin cap_cmim w=58u l=58u m=2                  ; 2 x 58u x 58u = 10.1 pF (one MIM under the kit's 5625 um2 limit): gate swing 0.94
XCP gp rfin cap_cmim w=58u l=58u                        ; 5 pF against ~0.15 pF
* ---- feedback resistor ----
XRF rfout rfin vss rppd w=2u l=2.5u                     ; ~350 ohm: gain at ff_hot against S11 at ss_cold (doc/failures.md 30, 42)
* ---- cascode gate: two PMOS diodes below vdd, vdd in power-down ----
XMB1 gb1 gb1 vdd vdd sg13_lv_pmos w=7u l=0.7u           ; vgc = vdd - 2 VSG: 0 V at 1.08 V (ss), ~0.07 V at 1.32 V (ff)
XMB2 gc gc gb1 gb1 sg13_lv_pmos w=7u l=0.7u              ; 7x (~100 uA): gc leaves vdd in ~20 ns at lo_en (was 150 ns)
XMBS gc vbn gbs vss sg13_lv_nmos w=2.1u l=0.13u         ; ~100 uA from vbn; triode near vss clamps vgc at 0
XMBE gbs en vss vss sg13_lv_nmos w=7u l=0.13u
XMG2 gc en vdd vdd sg13_lv_pmos w=1u l=0.13u            ; power-down: MC off, MP leakage stacked
XCG gc vss cap_cmim w=37u l=37u                         ; 2 pF >> C_gs(MC): AC ground at RF
* ---- gate bias resistors ----
XRBN vbn gn vss rppd w=0.5u l=19u                       ; 9.9 kOhm >> 50 ohm (0.5 % noise)
XRBP gpb gp vss rppd w=0.5u l=19u                       ; 9.9 kOhm
* ---- PMOS gate bias: replica diode 1:90 of MP, NMOS replica at vbn plus servo trim ----
XMPR gpb gpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     ; one MP finger: I(MP) = 90 I(MPR)
XMNR gpb vbn nr vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; 1:108 of MN: 55-78 % of I(MPR) over corners (wider rails the trim at ff_hot)
XMNT gpb so nr vss sg13_lv_nmos w=10u l=1u ng=2        ; trim 22-52 uA at so 0.28-0.42 V: inside the saturation of XM2 (top) and XM4 (bottom)
XMNE nr bu vss vss sg13_lv_nmos w=4u l=0.13u ng=2       ; replica branch on from bias up (gp settled before lo_en), cut in power-down
* ---- servo sense: fb (joined to rfout at the level above) and vcm scaled by 2/3 in rhigh dividers ----
XRS1A fb s1 vss rhigh w=1.5u l=74u                     ; 6 units of 69 kOhm a divider, tap at 2/3: 138 kOhm isolates RF
XRS1B s1 sen vss rhigh w=1.5u l=74u                     ; the OTA's offset counts x1.5 at rfout (x2 at 1/2), ratio sigma 0.64 mV (30 samples)
XRS2A sen s3 vss rhigh w=1.5u l=74u
XRS2B s3 s4 vss rhigh w=1.5u l=74u
XRS2C s4 s5 vss rhigh w=1.5u l=74u
XRS2D s5 vss vss rhigh w=1.5u l=74u
XRC1A vcm c1 vss rhigh w=1.5u l=74u
XRC1B c1 ref vss rhigh w=1.5u l=74u
XRC2A ref c3 vss rhigh w=1.5u l=74u
XRC2B c3 c4 vss rhigh w=1.5u l=74u
XRC2C c4 c5 vss rhigh w=1.5u l=74u
XRC2D c5 vss vss rhigh w=1.5u l=74u
* ---- servo OTA: PMOS pair, integrator with a zero ----
XM1 x1 ref tl tl sg13_lv_pmos w=6u l=5u                 ; ~1.5 uA, gm ~15 uS; 30 um2: pair sigma 0.9 mV at rfout; its 0.23 pF filters RF on sen
XM2 so sen tl tl sg13_lv_pmos w=6u l=5u
XM3 x1 x1 vss vss sg13_lv_nmos w=4u l=20u               ; 80 um2, W/L 0.2 (gm3/gm1 0.85): mirror sigma 1.0 mV at rfout; pole at x1 ~2.5 MHz
XM4 so x1 vss vss sg13_lv_nmos w=4u l=20u
XM5 tl pb vdd vdd sg13_lv_pmos w=2u l=2u                ; tail = 1x bias branch
XM6 pb pb vdd vdd sg13_lv_pmos w=2u l=2u
XM7 pb vbn n7 vss sg13_lv_nmos w=0.6u l=8u              ; 2.4-3.3 uA from vbn
XM8 n7 en vss vss sg13_lv_nmos w=0.6u l=0.13u
XRZ so sz vss rhigh w=0.5u l=7.5u                       ; 20 kOhm and 7.2 pF: the 1/2-tap loop (27 kOhm, 5.4 pF) scaled by the 2/3 tap, zero at 1.1 MHz
XCC sz vss cap_cmim w=69u l=69u                         ; 7.2 pF integrator (under the MIM's 5625 um2)
* ---- wake-up (pre high): fast pair added, zero resistor shorted; gate resistors bypassed in BIAS and pre ----
XMP1 pren pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u       ; pren = not(pre and en)
XMP2 pren en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP3 pren pre pp1 vss sg13_lv_nmos w=0.6u l=0.13u
XMP4 pp1 en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP5 prei pren vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP6 prei pren vss vss sg13_lv_nmos w=0.3u l=0.13u
XM1B x1b ref tlb tlb sg13_lv_pmos w=8u l=1u             ; fast pair, ~3 uA each: gm ~50 uS
XM2B o2b sen tlb tlb sg13_lv_pmos w=8u l=1u
XM3B x1b x1b vss vss sg13_lv_nmos w=2u l=1u
XM4B o2b x1b vss vss sg13_lv_nmos w=2u l=1u
XMSB so prei o2b vss sg13_lv_nmos w=2u l=0.13u           ; isolates the idle fast pair: its weak-inversion leakage cost 18 mV of servo error at ss_hot
XM5B t5b pb vdd vdd sg13_lv_pmos w=8u l=2u              ; 4x XM6 for the 7.2 pF integrator: pre 25-50 ns shorter than 3x, 54 deg of pre-mode PM at ss_cold
XM5S tlb pren t5b vdd sg13_lv_pmos w=4u l=0.13u         ; drain-side switch: no kick on pb
XMZ so prei sz vss sg13_lv_nmos w=2u l=0.13u            ; shorts XRZ in pre: no proportional gain at the fast gm
XMBN gn nbyp vbn vdd sg13_lv_pmos w=16u l=0.13u         ; bypass of XRBN in BIAS and pre: MN gate at vbn before lo_en
XMBN2 gn byp vbn vss sg13_lv_nmos w=2u l=0.13u
XMBP gp byp gpb vss sg13_lv_nmos w=4u l=0.13u           ; bypass of XRBP: MP gate at gpb before lo_en
XMBP2 gp nbyp gpb vdd sg13_lv_pmos w=8u l=0.13u
* ---- power-down: NMOS gate to vss, PMOS gates to vdd, servo output to vss, OTA bias off ----
XMI1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMI2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPD1 gn nbu vss vss sg13_lv_nmos w=0.5u l=0.13u        ; gate biases held while the bias runs (MC off keeps the core off)
XMPD2 gpb bu vdd vdd sg13_lv_pmos w=1u l=0.13u
XMPD3 so nbu vss vss sg13_lv_nmos w=0.5u l=0.13u         ; servo output to vss only while the bias is off (preset below otherwise)
XMPD4 pb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* ---- servo preset while the bias runs and the LNTA is off (sequencer state BIAS) ----
XMU1 nbu vbn vss vss sg13_lv_nmos w=1u l=0.13u          ; bias-up detect: vbn 0.70-0.74 V on, vss in power-down
XMU2 nbu vss vdd vdd sg13_lv_pmos w=0.15u l=4u          ; weak load (~1 uA while the bias runs): threshold ~0.4 V
XMU7 bu nbu vss vss sg13_lv_nmos w=0.3u l=0.13u         ; bu = bias up
XMU8 bu nbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMV1 run enb vss vss sg13_lv_nmos w=0.3u l=0.13u        ; run = en and not pre = NOR(enb, pre)
XMV2 run pre vss vss sg13_lv_nmos w=0.3u l=0.13u
XMV3 rv1 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMV4 run pre rv1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMV5 byp nbu vss vss sg13_lv_nmos w=0.3u l=0.13u        ; byp = bias up and not run (BIAS and pre)
XMV6 byp run vss vss sg13_lv_nmos w=0.3u l=0.13u
XMV7 rv2 nbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMV8 byp run rv2 vdd sg13_lv_pmos w=0.6u l=0.13u
XMV9 nbyp byp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMV10 nbyp byp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMU3 prs nbu vss vss sg13_lv_nmos w=0.3u l=0.13u        ; prs = bias up and not en
XMU4 prs en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMU5 pu1 nbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMU6 prs en pu1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMRA ra nbu vdd vdd sg13_lv_pmos w=4u l=0.13u           ; header: off in power-down (stacked with XMRB)
XMRB rb en ra vdd sg13_lv_pmos w=4u l=0.13u             ; off while the LNTA runs
XRR rb spre vss rppd w=1u l=27u                         ; ~7 kOhm: ~95 uA at 1.2 V, ~50 uA at 1.08 V, wcs
XMTR spre spre vss vss sg13_lv_nmos w=20u l=1u ng=4     ; 2x MNT: VGS(MNT) at 25-50 uA, the trim's 22-52 uA
XMSZ sz prs spre vss sg13_lv_nmos w=2u l=0.13u          ; presets the integrator capacitor
XMSO so prs spre vss sg13_lv_nmos w=1u l=0.13u
.ends lnta
