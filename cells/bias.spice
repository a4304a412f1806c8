* bias: constant-gm bias core with start-up and power-down
.subckt bias en vbn vb vbp vref bias_ok vdd vss
* --- core, L = 1u for output resistance; 20 uA a branch ---
XM1 vn vn vss vss sg13_lv_nmos w=2u l=1u ng=1            ; 10 uA/um at L = 1u: gm/ID ~ 7.5
XM2 vp vn xr vss sg13_lv_nmos w=8u l=1u ng=4             ; K = 4
XR1 xr vss vss rppd w=1u l=23.5u                        ; 23.5 sq * 260 = 6.1 kOhm ~ 1/gm(M1): 20 uA at tt
XM3 vp vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2            ; 2.5 uA/um
XM4 vn vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
* --- start-up: s high while the core is dead pulls vp low; M1's current then pulls s low ---
XMS1 vp s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSP s enb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1       ; weak pull-up, ~1 uA, only when enabled
XMSN s vn vss vss sg13_lv_nmos w=2u l=1u ng=1            ; copy of M1: 20 uA capacity >> pull-up
* --- outputs ---
XMPB nb vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1           ; 10 uA
XMNB nb nb vss vss sg13_lv_nmos w=2u l=1u ng=1
XMVB nb en vb vss sg13_lv_nmos w=1u l=0.13u ng=1         ; pass switch (no current), vb = nb when on
XMPR vref vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1         ; 10 uA
XMNR vref vref vss vss sg13_lv_nmos w=2u l=1u ng=1
XMNC vbp vn vss vss sg13_lv_nmos w=1u l=1u ng=1          ; 10 uA (half of M1)
XMPP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XMPN vbn vp vdd vdd sg13_lv_pmos w=56u l=1u ng=14        ; 7 x core = 140 uA
XMNN vbn vbn vss vss sg13_lv_nmos w=2.7u l=0.13u ng=2    ; 52 uA/um at VDS = VGS: the LNTA NMOS's 43 uA/um at 0.3 V
* --- bias_ok: 10 uA copy into R_ok: V = 0.8 V at nominal, inverter threshold ~ vdd/2 -> ~70 % ---
XMPK vok vp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
XRK vok vss vss rhigh w=0.5u l=29u                       ; 58 sq * 1360 = 79 kOhm
XMK1 okb vok vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
XMK2 okb vok vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XMK3 bias_ok okb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMK4 bias_ok okb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* --- power-down ---
XMI1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMD1 vp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; PMOS gates to vdd: every branch off
XMD2 vn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD3 s enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMD4 vb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD5 vref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD6 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMD7 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends bias
