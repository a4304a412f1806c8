* mixer: 25% quadrature NMOS passive mixer (N-path, N = 4) with its node-M capacitors and
* power-down pull-downs.
* Ports: rf   RF node (LNTA output, DC V_CM = 0.3 V held by the LNTA servo)
*        gip gqp gin gqn  25% gate pulses from lodrv, 0..vdd (0-90, 90-180, 180-270, 270-360 deg)
*        mip mqp min mqn  node M (integrator 1): I+, Q+, I-, Q- baseband nets, DC V_CM when running
*        pd   power-down, active high: pulls rf and the four node-M nets to vss
*        vss  ground and switch bulk
* Parameters: wsw, ngsw: switch width and fingers (3 um fingers), 96 um (see below).
* ncm: number of C_M unit capacitors per phase (25 um x 25 um cap_cmim, 0.94 pF each at
* typ): C_M = ncm x 0.94 pF = 40.4 pF. The method's eq. (27),
* C_BB = gm1/(G1 w_bw) * sqrt(2)/pi * Z_RF/(Z_RF + R_sw), gives 45 pF for a 10 MHz pole with the
* measured gm1 = 77.7 mS, Z_RF = 71 ohm, R_sw = 13 ohm and G1 = 6.9 (16.8 dB); 40 pF puts the
* pole a little higher, which keeps 0.9 dB more gain at 5 MHz (stage1 bench: 15.6 against 14.7 dB
* with 60 pF, tt, 2.4 GHz) and leaves the rejection at 19.5 dB (docs: design, first stage).
.subckt mixer rf gip gqp gin gqn mip mqp min mqn pd vss ncm=43 wsw=96u ngsw=32

* Switches. Eq. (29) of the method, R_sw < (gm1/G_blocker - 1/Z_RF)^-1, with the architecture's
* blocker gain (G_blocker = 1.19) and the measured gm1 = 77.7 mS, Z_RF = 71 ohm: R_sw < 19.5 ohm.
* Measured (DC, tb_lodrv): R_on x W = 1.24 kohm um at tt, 2.6 kohm um at ss_cold, L = 0.13 um.
* W = 96 um: 12.9 ohm at tt (meets eq. 29), 27 ohm at ss_cold (does not: listed as pending).
* The wider 144 um (18.1 ohm at ss_cold) put 0.11 pF more on rf and cost 1.1 dB of G_BB at
* 2.4 GHz, which the gain row cannot spare (docs: design, first stage). Minimum L for least
* capacitance per siemens.
* Cost, measured by AC at 2.4 GHz, tt: 85 fF off-state drain capacitance per switch, 125 fF on,
* 0.34 pF on rf with all four off; 0.22 pF gate capacitance per switch (lodrv's load).
* Drain (fewer, shared diffusions with even ng) on rf, where four switches meet; 3 um fingers.
XSIP rf gip mip vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSQP rf gqp mqp vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSIN rf gin min vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}
XSQN rf gqn mqn vss sg13_lv_nmos w={wsw} l=0.13u ng={ngsw}

* Node-M capacitors C_M (integrator 1), top plate (Metal3) on node M, bottom plate on vss.
XCIP mip vss cap_cmim w=25u l=25u m={ncm}
XCQP mqp vss cap_cmim w=25u l=25u m={ncm}
XCIN min vss cap_cmim w=25u l=25u m={ncm}
XCQN mqn vss cap_cmim w=25u l=25u m={ncm}

* Power-down pull-downs. R_on about 0.27 kohm at ss_cold, VGS = 1.08 V (R_on x W scaled by the
* overdrive, 0.55 V against 0.23 V for the switch): tau = 11 ns with 40 pF, so node M is within 1 mV
* of vss 0.2 us after pd rises. Off when running: 0.3 V across 4 um,
* leakage under 1 nA at tt, no load on the 10 MHz pole (R_M >> 1 Mohm).
XPIP mip pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQP mqp pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPIN min pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XPQN mqn pd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* rf carries only about 0.5 pF: a small device keeps its drain capacitance on rf at about 2 fF.
XPRF rf pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends mixer
