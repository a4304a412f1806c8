* vcm: V_CM reference and buffer, precharge driver, node-M sense, cm_ok
.subckt vcm en pre vcm vfb cm_sense cm_ok mip min mqp mqn oip oin oqp oqn pbus psen vdd vss

* ---- enables ----------------------------------------------------------------------------------
XMe1p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe1n enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
* pren = not(pre and en); prei = pre and en
XMe2p1 pren pre vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe2p2 pren en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMe2n1 pren pre pe1 vss sg13_lv_nmos w=0.6u l=0.13u
XMe2n2 pe1 en vss vss sg13_lv_nmos w=0.6u l=0.13u
XMe3p prei pren vdd vdd sg13_lv_pmos w=2u l=0.13u
XMe3n prei pren vss vss sg13_lv_nmos w=1u l=0.13u

* ---- divider: V_CM and the +-10 mV window taps ---------------------------------------------------
* 240 kOhm (5 uA at 1.2 V) of rhigh w=1u: 178k / 2k / 2k / 58k; lengths trimmed in simulation so that
* vmid = vdd/4 and the taps sit 10 mV either side at 1.2 V. Top switch (gate enb) opens in power-down.
XMdv  dtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u
XRd1  dtop vhi vss rhigh w=1u l=126.4u
XRd2  vhi vmid vss rhigh w=1u l=1.31u
XRd3  vmid vlo vss rhigh w=1u l=1.31u
XRd4  vlo vss vss rhigh w=1u l=41.6u

* ---- bias: 5 uA = (vdd - VSG)/130k into a PMOS diode; tails are copies of pbias ------------------
XMbp  pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u
XRb   pbias nbr vss rhigh w=0.5u l=43u
XMbn  nbr en vss vss sg13_lv_nmos w=1u l=0.13u
XMbo  pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u

* ---- V_CM buffer: two-stage Miller follower, inputs at 0.3 V -----------------------------------
* Stage 1: PMOS pair 8u/1u (5 uA each, weak inversion, VSG ~ 0.45 V leaves the tail 0.3 V at
* ss_cold), NMOS mirror 2u/2u. Stage 2: NMOS common source 8u/2u (4 x the mirror diode's W/L at
* 4 x its current: same density, so no systematic offset) on a 20 uA PMOS load. The second stage
* inverts, so vcm (through the vfb port) goes to the gate of Mv1 (diode side) and vmid to Mv2. Closed-loop output
* resistance ~ 1/(gm1 A2) ~ 0.2 kOhm: a few uA of load move vcm by < 1 mV.
* Cc = 1 pF: UGB = gm1/Cc ~ 16 MHz, output pole gm_cs/C_out > 50 MHz with < 0.5 pF of load.
XMvt  vta pbias vdd vdd sg13_lv_pmos w=8u l=1u
XMv1  vn1 vfb vta vdd sg13_lv_pmos w=8u l=1u                  ; feedback input: vfb joined to vcm at the level above
XMv2  vn2 vmid vta vdd sg13_lv_pmos w=8u l=1u
XMv3  vn1 vn1 vss vss sg13_lv_nmos w=2u l=2u
XMv4  vn2 vn1 vss vss sg13_lv_nmos w=2u l=2u
XMv5  vcm vn2 vss vss sg13_lv_nmos w=8u l=2u
XMv6  vcm pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2
XCv   vcm vn2 cap_cmim w=26u l=26u
XMvo  vcm enb vss vss sg13_lv_nmos w=1u l=0.13u

* ---- precharge driver (on only while prei) ------------------------------------------------------
* Input pair (PMOS, 100 uA tail at tt, 20 x pbias; 75 uA at ss_cold, where pbias falls with the supply; gates at vmid and pbus) into NMOS diodes d1/d2 (4u/1u).
* Push: Mq5 (5 x d2) into the PMOS diode pq, Mpush = 8 x pq: 40 x I(d2), up to 4 mA (3 mA ss_cold).
* Pull: Mpull = 40 x d1: 40 x I(d1). Balanced at pbus = vmid (2 mA each, during pre only),
* net = 40 x (I(d2) - I(d1)). Gm = 40 gm_in ~ 35 mS: 0.3 nF settles with tau ~ 9 ns after the slew
* (90 pC at 3-4 mA: 25-30 ns).
* The settled error is the push/pull imbalance over Gm, eps/(gm/ID) of the input pair: the mirrors
* are long (push L=0.5u, ro*I ~ 6 V over its 0.35 V VSD step; pull L=1u) to keep eps < 10 %.
XMqt  qtb pbias vdd vdd sg13_lv_pmos w=80u l=1u ng=10        ; 20 x pbias
XMqs  qta pren qtb vdd sg13_lv_pmos w=20u l=0.13u           ; drain-side switch: a source-side one kicked pbias (and vcm) ~60 mV at each pre edge
XMq1  d1 vmid qta vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMq2  d2 psen qta vdd sg13_lv_pmos w=32u l=0.5u ng=4         ; sense: psen joined to pbus at the level above
XMd1  d1 d1 vss vss sg13_lv_nmos w=4u l=1u
XMd2  d2 d2 vss vss sg13_lv_nmos w=4u l=1u
XMd1o d1 pren vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd2o d2 pren vss vss sg13_lv_nmos w=0.5u l=0.13u
* Foot switch Mq5f (gate prei): the 20u/1u NMOS leaks ~15 nA/um at ff_hot with pq at vdd (0.3 uA);
* 40u/0.13u drops ~5 mV at 0.3 mA, small against Mq5's VGS.
XMq5  pq d2 q5s vss sg13_lv_nmos w=20u l=1u ng=5
XMq5f q5s prei vss vss sg13_lv_nmos w=40u l=0.13u ng=4
XMq6  pq pq vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4
XMq6o pq prei vdd vdd sg13_lv_pmos w=1u l=0.13u
* Series switch Mhp (gate pren) on the drain side of Mpush stacks it in power-down and between
* precharges (leakage of 320u of PMOS at ff_hot); on the drain side it leaves Mpush's VSG equal to
* its diode's. 200u/0.13u drops ~20 mV at 4 mA of the 0.9 V across Mpush.
XMpush vdp pq vdd vdd sg13_lv_pmos w=320u l=0.5u ng=32
XMhp  pbus pren vdp vdd sg13_lv_pmos w=200u l=0.13u ng=20
XMpull pbus d1 vss vss sg13_lv_nmos w=160u l=1u ng=20
* Switches pbus -> nets: 10u/0.13u, ~80 Ohm at VGS 0.9 V (0.3 V x 60 pF / 80 Ohm: no limit).
XMs1  mip prei pbus vss sg13_lv_nmos w=10u l=0.13u ng=2
XMs2  min prei pbus vss sg13_lv_nmos w=10u l=0.13u ng=2
XMs3  mqp prei pbus vss sg13_lv_nmos w=10u l=0.13u ng=2
XMs4  mqn prei pbus vss sg13_lv_nmos w=10u l=0.13u ng=2
XMs5  oip prei pbus vss sg13_lv_nmos w=4u l=0.13u
XMs6  oin prei pbus vss sg13_lv_nmos w=4u l=0.13u
XMs7  oqp prei pbus vss sg13_lv_nmos w=4u l=0.13u
XMs8  oqn prei pbus vss sg13_lv_nmos w=4u l=0.13u

* ---- node-M common-mode sense: 4 x 250 kOhm rhigh (w=0.5u l=85u) -------------------------------
XRc1  mip cm_sense vss rhigh w=0.5u l=85u
XRc2  min cm_sense vss rhigh w=0.5u l=85u
XRc3  mqp cm_sense vss rhigh w=0.5u l=85u
XRc4  mqn cm_sense vss rhigh w=0.5u l=85u

* ---- window comparator: two PMOS-input 5T stages (5 uA), a gain stage, an inverter, AND with en -----------------
* hi: out ~ (vhi - cm_sense), high when cm_sense < vhi.  lo: out ~ (cm_sense - vlo).
XMht  hta pbias vdd vdd sg13_lv_pmos w=4u l=1u
XMh1  hn1 vhi hta vdd sg13_lv_pmos w=8u l=1u
XMh2  ho cm_sense hta vdd sg13_lv_pmos w=8u l=1u
XMh3  hn1 hn1 vss vss sg13_lv_nmos w=2u l=2u
XMh4  ho hn1 vss vss sg13_lv_nmos w=2u l=2u
XMlt  lta pbias vdd vdd sg13_lv_pmos w=4u l=1u
XMl1  ln1 cm_sense lta vdd sg13_lv_pmos w=8u l=1u
XMl2  lo vlo lta vdd sg13_lv_pmos w=8u l=1u
XMl3  ln1 ln1 vss vss sg13_lv_nmos w=2u l=2u
XMl4  lo ln1 vss vss sg13_lv_nmos w=2u l=2u
* second stage: NMOS common source 2u/1u on a 1.25 uA PMOS load (1u/1u copy of pbias): the same
* current density as the 2u/2u mirror diodes, so it switches where the first stage balances; then an
* inverter. ho high -> hob low -> hok high.
XMh5  hob ho vss vss sg13_lv_nmos w=2u l=1u
XMh6  hob pbias vdd vdd sg13_lv_pmos w=1u l=1u
XMl5  lob lo vss vss sg13_lv_nmos w=2u l=1u
XMl6  lob pbias vdd vdd sg13_lv_pmos w=1u l=1u
XMi2p hok hob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi2n hok hob vss vss sg13_lv_nmos w=0.3u l=0.13u
XMi4p lok lob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMi4n lok lob vss vss sg13_lv_nmos w=0.3u l=0.13u
* cm_ok = hok and lok and en
XMa1p okb hok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMa2p okb lok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMa3p okb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMa1n okb hok ok1 vss sg13_lv_nmos w=0.9u l=0.13u
XMa2n ok1 lok ok2 vss sg13_lv_nmos w=0.9u l=0.13u
XMa3n ok2 en vss vss sg13_lv_nmos w=0.9u l=0.13u
XMa4p cm_ok okb vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMa4n cm_ok okb vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends vcm
