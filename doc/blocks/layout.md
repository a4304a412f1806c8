# Layout of the RF core: mixer, lodrv, lnta

Changed after the sections below were written (the lead, with the settled closed loop; doc/design.md,
section 12): the mixer's C_M is 28 units a phase (C_M 26.3 pF), drawn as a point-symmetric 7 x 16 map
(`CM_MAP`: every phase's centroid exactly at the array's centre), 112 units; its area is 96,332 um^2
(`signoff run signoff/mixer.toml`: DRC 0 errors, LVS match, SIGNOFF OPEN on its own row only).
The LNTA's C_N is two 58 um units (the MIM.g limit) and R_f is 2.5 um long (~350 ohm): DRC 0 errors,
LVS match, SIGNOFF PASS (65,951 um^2). The LO drivers were resized and redrawn for the slow corners
(doc/blocks/lodrv.md; failures 33): 6,016 um^2, extracted wiring 468 fF in all (gip 31.9 fF, NAND
outputs 33.1 fF), `signoff run signoff/lodrv.toml` SIGNOFF PASS. The tables below for the mixer's
array and the lodrv are the first drawing's.

`layout/core.py` places the kit's PCells (library SG13_dev: nmos, pmos, cmim, rppd, rhigh, ptap1,
ntap1) and wires them with rectangles and via stacks of its own; one GDS a cell under
`build/layout/` (never committed). `layout/png.py` draws the pictures below.

```
make layout        # build/layout/{mixer,mixsw,cmarr,lodrv,lnta}.gds
make layout-png    # doc/img/layout_{mixer,mixsw,cmarr,lodrv,lnta}.png
signoff run signoff/mixer.toml      # and lodrv, lnta: DRC, LVS, extraction, the block's own row
```

Every MOS is a PCell with its fingers strapped the same way: a poly bar and a Metal1 bar on one side
of the active (one contact over each finger), the diffusion strips carried on Metal1 to two Metal2
buses on the other side (even strips to the near bus, odd strips to the far one). Ports are labelled
on metal in each top cell with the subcircuit's port names. Extraction is capacitance only
(`parasitics = "c"`); wire resistance is not extracted.

## mixer (cells/mixer.spice): two drawn cells, mixsw and cmarr

The mixer is drawn as two cells that the `mixer` cell places at one origin, so that every
whole-circuit bench (and the noise bench's two copies) can simulate each part's extraction alone:

- `mixsw` (cells/mixsw.spice, 116.5 um x 47.4 um): the switch quad and the five pull-downs, the LO
  pins, tracks and shields, the substrate tie, the four node-M tracks (Metal4) and their Metal5 risers,
  each ending on a TopMetal1 landing (the mip mqp min mqn pins of this cell) on its phase's bus, and the
  two vss rails (Metal5) that reach 1 um into the array's Metal5 plane.
- `cmarr` (cells/cmarr.spice, 419.2 um x 205.3 um): the 112 cap_cmim units (`CM_MAP`, 28 a phase),
  their TopMetal2 tracks and TopVia2s, the four TopMetal1 node-M buses (its pins), the bottom-plate
  Metal5 plane (vss) and, new, a substrate tie (ptap1) along the plane's top edge, joined to the plane
  by 17 via stacks: drawn alone, the array's substrate is vss (without it, Magic left the substrate
  under the array as a net of its own, untied_substrate, with 0.58 pF to vss).

The cells meet only where a riser's TopMetal1 landing lies on a bus and where the vss rails lie on
the plane. Each node-M route is wholly inside one extracted cell: the switch side (stubs, tracks,
risers) in mixsw, the array side (buses and tracks) in cmarr. What the split loses is the coupling
across the cells' boundary (a riser or a vss rail over another phase's bus): the mixer extracted
whole has 2152.5 fF of wiring, the two cells 282.4 + 1863.5 = 2145.9 fF (-6.6 fF, 0.3 %).

Extraction (`signoff extract signoff/mixer.toml`; build/extracted/{mixsw,cmarr,mixer}.spice), wiring
per net, each net's total to all others:

| net | mixsw (fF) | cmarr (fF) | note |
|---|---|---|---|
| gip, gqp, gin, gqn | 33.7, 33.7, 33.8, 33.8 | | equal; to the vss shields |
| rf | 80.5 | | to the node-M finger metal of each switch, and vss |
| mip, mqp, min, mqn | 38.9, 48.5, 49.0, 40.0 | 814.8, 844.2, 858.2, 829.9 | 181-293 fF of cmarr's between phases (TopMetal2 tracks side by side) |
| pd | 8.7 | | |
| all (CELL.wiring_fF) | 282.4 | 1863.5 | mixer whole: 2152.5 |

Areas: mixsw 5,523.5 um^2, cmarr 86,062 um^2, mixer 96,332 um^2 (unchanged by the split).

`signoff/mixer.toml` lists all three cells (DRC, LVS and extraction of each), with one row on each
part alone: ron on mixsw (`benches/mixer_ron.sp`, the same figures as on the whole mixer) and cm_iq on
cmarr (`benches/cmarr_cm.sp`: I against Q differential node-M capacitance, at most 1 %; 0.110-0.133 %);
figures and the whole-circuit runs with the drawn mixer in doc/blocks/mixer.md. The planted fault
now removes the vias in mixsw; `make -B build/layout/mixer.gds build/layout/mixsw.gds` redraws both,
and the mixer's LVS refuses it. `signoff run signoff/mixer.toml`: 19.7 s wall, 37.4 s CPU.

![mixsw](../img/layout_mixsw.png)

![cmarr](../img/layout_cmarr.png)

Pictures: `make layout-png` (build/layout/mixsw.gds, cmarr.gds).

The mixer's picture and the first drawing's notes follow (the array then had 43 units a phase; its
floorplan is kept, with 28 a phase in a 7 x 16 map).

![mixer](../img/layout_mixer.png)

Picture: `make layout-png` (build/layout/mixer.gds).

Floorplan, top to bottom (LO pins at the top edge, the C_M array below):

- LO pins gip gqp gin gqn on Metal2 at x = 1.22 + 25 k um, under lodrv's outputs when lodrv sits above
  the mixer shifted by -2.5 um; pd pin beside them.
- Four LO gate tracks (Metal3), each between two vss shield tracks, all the same length (78.5 um).
  Each LO net is two stubs (to its two switch halves), one track and two risers to its pin: every
  net has the same length and the same neighbours.
- Substrate tie strip (vss) along the row.
- The switch row: each 96 um switch as two 48 um halves (16 fingers of 3 um), in the order
  ip qp in qn | qn in qp ip, so that each switch's centroid is the row's centre. Gates face the LO
  tracks, diffusions face the node-M side: sources on a short Metal2 segment per half, drains
  (odd diffusions, fewer than the sources) on one shared rf bus (Metal2, 0.8 um), whose left end is
  the rf pin. The power-down pull-downs (rf 2 um, node M 4 x 4 um) continue the row to the right.
- Four node-M tracks (Metal4), one per phase, joining the two halves of each switch and the
  pull-downs; a Metal5 riser from each to its TopMetal1 bus.
- Four TopMetal1 node-M buses (3 um wide, the mip mqp min mqn pins) above the C_M array.
- C_M array: 172 units of 25 um x 25 um cap_cmim (43 a phase) on a 26.2 um pitch, 16 columns x 11 rows
  less the four corners. The bottom plates abut into one Metal5 plane on vss, tied by two Metal5
  rails to the substrate tie. Each column carries four TopMetal2 tracks (2 um wide, 4 um apart), one
  per phase, each unit joined to its phase's track by three TopVia2, each track to its phase's bus.

Matching:
- Unit map (`CM_MAP` in the script): every phase has 43 units and its centroid within 0.012 of a
  pitch (0.3 um) of the array centre in x and exactly at the centre in y; no two units of one phase
  touch side by side or above each other.
- The TopMetal2 tracks of a column are in the order I+ I- Q- Q+ on even columns and I+ I- Q+ Q- on odd
  ones: I+/I- and Q+/Q- neighbours only add to C_M differentially, and the I-Q neighbours alternate
  sign from column to column. The net differential I-Q coupling, C(ip,qp) + C(in,qn) - C(ip,qn) -
  C(in,qp), is 63 fF, 0.16 % of C_M (329 fF with 2.2 um spaced tracks in one order, see failures).

Extraction (`signoff extract signoff/mixer.toml`; build/extracted/mixer.spice), wiring capacitance
per net, each net's total to all others:

| net | wiring (fF) | note |
|---|---|---|
| gip, gqp, gin, gqn | 33.7, 33.7, 33.8, 33.8 | equal; all to vss (the shields), none phase to phase |
| rf | 80.5 | 16-17 fF to each node-M phase (switch drain and source finger metal), 11 to vss |
| mip, mqp, min, mqn | 1250, 1298, 1314, 1272 | 3.1-3.3 % of C_M = 40.4 pF; 300-420 fF of it between phases |
| pd | 8.7 | |
| all (mixer.wiring_fF) | 3031 | |

Area 419.2 um x 334.6 um = 140,260 um^2 (mixer.area_um2), nearly all C_M.

Row on this block alone (`signoff/mixer.toml`, bench `benches/mixer_ron.sp`, extracted cell): switch
on-resistance, worst of the four phases, DC, gate at vdd, node M at V_CM, body at vss; limit the
method's eq. 29, R_sw < 19.5 ohm (doc/design.md, section 4).

| corner | ron_ohm | cpu_s |
|---|---|---|
| tt | 12.85 | 1.4 |
| ss_cold | **27.08** (not met, as on the schematic: the 96 um switch keeps the gain at 2.4 GHz) | 1.7 |
| ff_hot | 9.75 | 1.4 |

(`signoff sim signoff/mixer.toml ron --corner CORNER`.)

Planted fault (`tests/faults/mixer_missing_via.patch`, `[[fault]]` in signoff/mixer.toml): the via
from each switch half's node-M stub to its Metal4 track left out; LVS refuses the mixer (13 MOS in
the layout against 9 in the schematic, 19 nets against 11): caught.

## lodrv (cells/lodrv.spice)

![lodrv](../img/layout_lodrv.png)

Picture: `make layout-png` (build/layout/lodrv.gds).

Floorplan: NMOS row at the bottom (gates up, diffusions to buses below), PMOS row at the top (gates
down, buses above, vdd rail and the n-well tie above it), and a channel of Metal3 tracks between the
two rows: en, the four LO lines lip lqp lin lqn, and en again (so that each line runs between two
tracks and sees the same neighbours). Tracks are 0.4 um wide with 0.8 um between them.

- Four slices on a 25 um pitch, drawn alike: final driver (P 56/N 28), en pull-up (P 2), NAND input on
  its own line (P1/N1 24/24), NAND input on the previous line (P2/N2 24/24), line inverter (P 28/N 14).
  Each slice's output leaves on a Metal4 line to the bottom edge at x = 3.72 + 25 k um (the mixer's LO
  pins when lodrv sits above the mixer, shifted by -2.5 um).
- The shared enable footer (N 60) at the right end, on a foot track (Metal3) under the NMOS row.
- The LO-activity flag at the left end beside gip: MK and MON in the NMOS row, MPU and MOP in the PMOS
  row, Cc and Cx under the substrate tie (Cc's top plate on gip by a Metal4 jumper), Rk at the far left.

Extraction (`signoff extract signoff/lodrv.toml`):

| net | wiring (fF) |
|---|---|
| gip, gqp, gin, gqn (outputs) | 21.4, 18.0, 18.0, 18.0 (gip carries the flag's jumper) |
| lip, lqp, lin, lqn (lines) | 31.4, 31.4, 31.4, 31.6 |
| xip, xqp, xin, xqn (NAND outputs) | 23.4 each (11.5 of it to vdd: the NAND PMOS finger metal) |
| en, foot | 33.6, 37.4 |
| all (lodrv.wiring_fF) | 341 |

Area 135.5 um x 36.4 um = 4,932 um^2.

Row on this block alone (`signoff/lodrv.toml`, bench `benches/lodrv_width.sp`, extracted cell, each
output loaded by a 96 um switch and the mixer's extracted LO route of 34 fF): narrowest 25 % pulse at
vdd/2 at 2.5 GHz, at least 20 % of the period (architecture budget for lodrv). The width at the
switch threshold V_CM + Vth is printed beside it (the level is not fixed yet, doc/blocks/lodrv.md).

| corner | width_pct extracted / schematic | width_thr_pct extracted / schematic | cpu_s (extracted) |
|---|---|---|---|
| tt | 26.20 / 26.57 | 23.54 / 24.13 | 31.7 |
| ss_cold | 20.66 / 23.27 | **9.85** / 15.83 | 31.1 |
| ff_hot | 26.47 / 26.67 | 26.04 / 26.27 | 33.2 |

(`signoff sim signoff/lodrv.toml width --corner CORNER [--schematic]`.) At ss_cold the drawn wiring
takes 2.6 points at vdd/2 and 6 at the threshold. Which nets, at ss_cold (the extracted run's
netlist with one group of wiring capacitors left out): NAND outputs x 15.7 % at the threshold without
their 23 fF, lines 14.5 %, outputs 13.0 %, en 11.4 %; all wiring left out 17.9 %.

## lnta (cells/lnta.spice, drawn last, as the schematic stood at the end: 81 devices)

![lnta](../img/layout_lnta.png)

Picture: `make layout-png` (build/layout/lnta.gds).

Floorplan: every transistor in one x order (the core first), NMOS below a channel of Metal3 tracks
with their gate bars on one line, PMOS above it with theirs on one line (so the short core devices
sit at the channel and their stubs stay short), substrate tie below, n-well ties and the vdd rail
above; resistors and MIM capacitors in one row on top, each terminal on its own Metal5 line down to
its track. Gates reach the channel on Metal2, drains and sources on Metal4, supplies drop straight to
their ties. Each device has its own x span, so no two stubs share an x.

- Core: MN (65 fingers of 2 um) at the left, then the devices on gn (MPD1, MBN2, MBN); MC as six parts
  of 30 fingers, each with a well tie on its source (its body is xp), in one n-well; MP as two halves
  in the vdd well with its drain on the even strips, so that MC's source bus runs on into MP's drain
  bus: xp never leaves Metal2. MPR (MP's 1:90 replica finger) beside MP, then the devices on gp and
  gpb (MBP, MBP2, MPD2) and on gc (MB1, MB2, MG2, MBS, MBE); the rest in the schematic's order. The
  passives start with R_f, R_BN, C_N, C_P, R_BP, C_G, above the devices they meet, so that gn, gp and
  gc stay short (gn 110 -> 55 fF, gp 100 -> 75 fF against the schematic's order).
- Buses 0.35 um from each active: the drain and source finger metal beyond the active is short.
- PMOS whose body is not vdd (MC, MB2, the servo pairs M1/M2 and M1B/M2B) sit in their own n-well with a
  tie on the source, 4.5 um from the other wells.
- Channel: the core nets on fixed tracks at the bottom, gn, vss, rfout, vss, gc, rfin, gp, vss, with
  rfout 0.8 um from a vss shield on each side: no Miller coupling from gn or gp to rfout, none from rfin
  across R_f. The other nets are packed above (one track shared by nets whose spans do not meet).

Extraction (`signoff extract signoff/lnta.toml`):

| net | wiring (fF) | of which |
|---|---|---|
| rfout | 133 | 74 to xp (MC's drain-source finger metal), 49 to vss |
| xp | 136 | 74 to rfout, 37 to vdd (MP's finger metal), 18 to gc |
| rfin | 120 | 96 to vss: the bottom plates of C_N and C_P |
| gn, gp | 55, 75 | 34 and 38 to vss |
| gc | 111 | 67 to vss (AC ground through C_G) |
| all (lnta.wiring_fF) | 1327 | |

Area 498.0 um x 140.3 um = 69,880 um^2.

Row on this block alone (`signoff/lnta.toml`, bench `benches/lnta_gm.sp`, extracted cell, servo
closed, vbn from a diode as the bias cell's, 2.7u/0.13u at 140 uA): transconductance into 20 ohm at
2.4 GHz, at least 43.6 mS (eq. 20, doc/design.md section 2). The bench also prints the open-circuit
RF voltage per EMF at 2.4 GHz (50 ohm + 200 fF source, 200 fF on rfout), design.md's V_oc/EMF.

| corner | gm_ms extracted / schematic | voc_emf extracted / schematic | cpu_s (extracted) |
|---|---|---|---|
| tt | 63.74 / 63.83 | 3.85 / 4.12 (-0.60 dB) | 9.8 |
| ss_cold | 63.56 / 63.60 | 3.91 / 4.21 (-0.64 dB) | 10.3 |
| ff_hot | 63.35 / 63.46 | 3.68 / 3.91 (-0.53 dB) | 5.5 |

(`signoff sim signoff/lnta.toml gm --corner CORNER [--schematic]`.) The drawn LNTA loses about 0.6 dB of
V_oc/EMF at 2.4 GHz. Which nets, at tt (the extracted run's netlist with one net's wiring left out):
rfout 0.36 dB, rfin 0.12, gn 0.11, gp 0.10, gc 0.06, xp 0.04; all wiring 0.59 dB. Most of
rfout's is the finger metal of MC (360 um) and MN (130 um), which grows with W, not with the number of
fingers. Putting C_N and C_P's top plates on rfin instead (tried in a copy) gave no gain: the
bottom-plate capacitance then loads gn and gp by as much.

DRC: one error, **MIM.g**: C_N (82 um x 82 um = 6,724 um^2) is larger than the 5,625 um^2 the kit
allows for one MIM device (the PCell's Cmax is 8 pF too). The schematic must change; the smallest
change is `XCN gn rfin cap_cmim w=58u l=58u m=2` (2 x 5.05 pF = 10.1 pF, against 10.1 pF now) and the
XCN row of `LNTA_PASSIVES` in layout/core.py becomes `("XCN", "cmim", 58, 58, "gn", "rfin", 2)`
(the two units side by side, plates joined). Tried in a copy of the project: DRC, LVS and the gm row
all pass (SIGNOFF PASS).

## The extraction that the whole-circuit rows simulate: fingers merged

Magic writes every finger of a drawn multi-finger device as a device of its own (ng = 1, with its
share of the diffusion). The kit's MOS model is written for one device of ng fingers: its outer
fringe capacitance is `cfrw = 2e-16 / ng` (the kit's sg13_lv parameter library), fitted on multi-finger devices, so
a device simulated finger by finger carries the fringe of every finger on both sides. Measured
(`signoff sim benches/blocks.toml fingers --corner tt`, the LNTA's MN, 65 fingers of 2 um, VGS 0.5 V,
gate capacitance at 1 GHz): 143.2 fF as the schematic's device (pre-layout estimates in), 98.2 fF as
one device of 65 fingers with the drawn diffusion (`pre_layout=0`, the extracted form), 149.1 fF
finger by finger: 51 fF more, which is the fringe term alone (2 sides x 2e-16 F/um x 130 um = 52 fF,
less the merged device's 0.8 fF).
The kit's MOS subcircuit notes that the extractor must give a multi-finger device its areas for all its
fingers. `make extract` therefore writes each drawn cell's netlist as Magic extracts it
(`signoff extract signoff/CELL.toml`, build/extracted/) and `layout/merge_fingers.py` merges the
fingers that share gate, bulk, drain/source pair, width and length into one device of ng fingers,
each diffusion's area and perimeter kept on its own net, every capacitor and other device as
extracted (build/merged/; lnta 404 fingers in 67 devices, lodrv 247 in 41). signoff/hinrex.toml
names those netlists (`extracted`), which signoff holds to the schematic and to Magic's
capacitance in each sign-off run; the blocks' own configurations keep Magic's netlist as it is.
Effect, `signoff sim signoff/hinrex.toml rx --corner tt --at flo=2.4e9`, lnta and lodrv extracted,
same cells otherwise: gain 15.90 dB finger by finger, 16.62 dB merged; S11 -14.0 and -13.9 dB;
CPU 849 and 600 s (both runs on a loaded machine). The merged form is both the model's and
30 % cheaper; the finger-by-finger figures before it (sign-off run of commit 98d4761 in the README)
were pessimistic by about 0.7 dB of gain at 2.4 GHz.

## Benches (one row each, on the extracted cell)

- `benches/mixer_ron.sp`: the mixer alone; 1 mV across each switch in turn (rf at V_CM + 1 mV, node M
  at V_CM = 0.3 V), its gate at vdd, the others at vss, pd low, body at vss; four operating points.
  Prints ron_ohm, the worst phase.
- `benches/lodrv_width.sp`: lodrv alone, en high, four ideal 50 % LO clocks at 2.5 GHz with 30 ps
  edges; each output loaded by one 96 um switch (on, drain and source at V_CM) and the mixer's drawn
  LO route (34 fF, from the mixer's extraction); 4.4 ns of transient, 1 ps step, widths of the first
  pulse after 2 ns. Prints width_pct (narrowest pulse at vdd/2, % of the period), width_thr_pct (at
  V_CM + Vth, Vth from an operating point of the switch's geometry with VSB = V_CM) and vthr.
- `benches/lnta_gm.sp`: the LNTA alone, en high, pre low, fb on rfout, vcm = vdd/4, vbn from a diode
  as the bias cell's output branch (2.7u/0.13u, 140 uA, the same at every corner); rfin driven through
  an ideal DC block, rfout into 20 ohm to V_CM. Prints gm_ms (|i(load)|/|v(rfin)| at 2.4 GHz), gm100_ms
  (at 100 MHz), vout_dc (rfout's settled level) and, from a second copy fed by the specification's
  source (EMF, 50 ohm, 200 fF pad) with 200 fF on rfout, voc_emf at 2.4 GHz.

Each prints its CPU time (cpu_s, `benches/lib/cpu.sh`).

## Results and cost

| cell | DRC (kit deck) | LVS | wiring (fF) | area (um^2) | row |
|---|---|---|---|---|---|
| mixer (first drawing, 43 units a phase) | 0 errors | match: 13 devices (parallel ones as one), 11 ports | 3031 | 140,260 | ron 27.08 ohm at ss_cold, not met (max 19.5) |
| mixer (now: mixsw and cmarr placed) | 0 errors | match, 11 ports | 2152.5 | 96,332 | |
| mixsw | 0 errors | match, 11 ports | 282.4 | 5,524 | ron 27.08 ohm at ss_cold, not met (max 19.5) |
| cmarr | 0 errors | match, 5 ports | 1863.5 | 86,062 | cm_iq 0.133 % at ff_hot, met (max 1) |
| lodrv | 0 errors | match: 44 devices, 12 ports | 341 | 4,932 | width 20.66 % at ss_cold, met (min 20) |
| lnta | 1 error (MIM.g, schematic) | match: 81 devices, 9 ports | 1327 | 69,880 | gm 63.35 mS at ff_hot, met (min 43.6) |

`signoff run signoff/CELL.toml`: mixer FAIL on its row alone (OPEN with the pending line
`mixer:spec:ron`, checked in a copy), lodrv PASS, lnta FAIL on MIM.g alone.

Time on this machine (wall / CPU, seconds):

| step | mixer | lodrv | lnta |
|---|---|---|---|
| draw (`klayout -zz -r layout/core.py -rd cells=CELL`) | 3.5 / 3.4 | 3.9 / 3.9 | 3.3 / 3.3 |
| DRC (`signoff run ... --only drc`) | 11.0 / 24.3 | 10.4 / 22.5 | 11.2 / 24.4 |
| LVS and extraction (`signoff extract`) | 2.3 / 2.5 | 2.2 / 2.4 | 2.6 / 3.1 |
| whole `signoff run` (with the row's three corners, and the mixer's fault) | 17.6 / 35.5 | 31.0 / 95.2 | 13.8 / 48.3 |

`make layout` draws the three cells in 11.2 s (11.2 s CPU).
