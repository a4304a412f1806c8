# Datasheet curves

The main curves of the datasheet, each drawn by `doc/curves.py` from runs of this circuit at the
typical corner (tt: tt devices, 1.20 V, 27 C, typical passives), with the RF core (LNTA, LO
drivers, the mixer's mixsw and cmarr) simulated from its extraction, fingers merged, as every
whole-circuit row (`make extract`); the other blocks are schematics with their estimated wire loads.

```
make curves                    # the runs (two at a time, one ngspice thread each), then the plots
make curves CURVES_RUNS=DIR    # the same into another run folder
python3 doc/curves.py DIR      # the plots alone, from the runs kept in DIR
```

`make curves` keeps each run once made (its log `DIR/NAME.log`); delete the log to run it again.
The runs are not committed, only the pictures.

## The pictures and the runs that made them

All runs but the NF curve's (its row names them) on the cells of commit d0bbc47 (branch hD: benches and pictures only), `signoff sim ...
--corner tt --out build/hD/NAME` as `make curves CURVES_RUNS=build/hD` runs them, 2026-12-20, this machine (8 cores shared, two of these runs at a time). CPU
time is each deck's own `cpu_s` (user + system of its ngspice process).

| picture | bench (command) | corner | LOs (GHz) | CPU minutes a run / in all |
|---|---|---|---|---|
| `img/curve_gain_s11.png`: conversion gain (I, Q) and S11 against LO | rx (`signoff sim signoff/hinrex.toml rx --corner tt --at flo=F`) | tt | 0.8, 1.0, 1.2, 1.5, 1.8, 2.1, 2.4, 2.5 | 5.0-8.8 / 55.8 (8 runs) |
| `img/curve_offset.png`: gain against tone offset | offset (`signoff sim benches/curves.toml offset --corner tt --at flo=F`, and `--at pdbm=-53.02` for the halved levels) | tt | 0.9, 2.4 | 5.8-9.3 / 31.2 (2 LOs x 2 levels) |
| `img/curve_nf.png`: noise figure against LO | noise (`signoff sim signoff/hinrex.toml noise --corner tt --at flo=F`; runs of commit aa32380 on branch hA, `--out build/curves/noise_F`, 2026-12-21, this machine, two at a time; 0.9 and 2.4 GHz are the sign-off runs of doc/blocks/noise.md; the picture by `doc/curves.py`'s `plot_nf` on that folder) | tt | 0.8, 0.9, 1.2, 1.5, 1.8, 2.1, 2.4, 2.5 | 2.6-3.8 / 24.8 (8 runs; the CPU figure is the bench's cpu_s, its three ngspice runs) |
| `img/curve_wakeup.png`: wake-up with ready | wakeup (`signoff sim signoff/hinrex.toml wakeup --corner tt --at flo=0.9e9`) | tt | 0.9 | 28.8 (1 run) |
| `img/curve_layout.png`: the drawn core | `make layout`, then `layout/png.py` (`-rd out=DIR`: the picture and its box in um) | none | none | none |

![gain and S11](img/curve_gain_s11.png)
![gain against offset](img/curve_offset.png)
![noise figure](img/curve_nf.png)
![wake-up](img/curve_wakeup.png)
![layout](img/curve_layout.png)

## Figures

Printed by `python3 doc/curves.py build/hD` from the runs above (gain, S11, rejection: weaker /
smaller of I and Q unless both given).

| LO (GHz) | gain I / Q (dB, >= 15) | rejection 5 vs 100 MHz (dB, >= 12) | S11 (dB, <= -8) |
|---|---|---|---|
| 0.8 | 18.24 / 18.22 | 17.83 | -11.53 |
| 1.0 | 18.05 / 18.09 | 17.72 | -12.03 |
| 1.2 | 17.95 / 17.90 | 17.55 | -12.43 |
| 1.5 | 17.46 / 17.44 | 17.47 | -13.68 |
| 1.8 | 17.00 / 17.00 | 17.01 | -14.31 |
| 2.1 | 16.68 / 16.64 | 17.17 | -14.01 |
| 2.4 | 16.28 / 16.23 | 17.15 | -12.97 |
| 2.5 | 16.06 / 16.02 | 16.80 | -12.67 |

Noise figure (noise bench, tt; printed by `doc/curves.py`'s NF part from the runs named in the table
above): nf_db where the frozen equivalent passed its check against the switching run, with the
check's figures (the bench's gain is node M's I pair over the EMF with the loop closed by its linear
equivalent; the rx bench's, with the 3-bit quantizer, is in the table above).

| LO (GHz) | NF (dB, <= 5.5) | F_RF / F_BB_added | gain switching / frozen (dB; check 0.5 dB) | S11 switching / frozen (dB; check 1 dB) | check | CPU minutes |
|---|---|---|---|---|---|---|
| 0.8 | 3.55 | 1.778 / 0.058 | 18.54 / 18.66 | -10.59 / -10.50 | passed | 2.7 |
| 0.9 | 3.56 | 1.778 / 0.061 | 18.49 / 18.59 | -10.74 / -10.63 | passed | 2.6 |
| 1.2 | 3.57 | 1.783 / 0.063 | 18.31 / 18.39 | -11.35 / -11.22 | passed | 2.7 |
| 1.5 | 3.61 | 1.794 / 0.068 | 17.61 / 17.71 | -13.24 / -13.06 | passed | 3.3 |
| 1.8 | 3.65 | 1.809 / 0.068 | 17.16 / 17.29 | -13.88 / -13.75 | passed | 3.8 |
| 2.1 | 3.71 | 1.829 / 0.074 | 16.71 / 16.80 | -13.99 / -13.95 | passed | 3.6 |
| 2.4 | 3.79 | 1.851 / 0.088 | 16.36 / 16.61 | -12.85 / -12.85 | passed | 2.7 |
| 2.5 | 3.81 | 1.860 / 0.089 | 16.31 / 16.57 | -12.58 / -12.61 | passed | 3.3 |

Gain against offset (offset bench, tt, twelve tones of -47 dBm at once, node M over one tone's EMF,
I / Q in dB):

| offset (MHz) | 5 | 10 | 15 | 20 | 30 | 40 | 50 | 70 | 100 | 130 | 160 | 200 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| LO 0.9 GHz | 18.41 / 18.45 | 16.85 / 16.79 | 15.04 / 15.07 | 13.28 / 13.17 | 10.48 / 10.75 | 8.09 / 8.38 | 6.66 / 6.30 | 3.82 / 3.62 | 0.46 / 0.13 | -0.77 / -0.67 | -2.39 / -2.30 | -4.53 / -4.57 |
| LO 2.4 GHz | 16.37 / 16.25 | 14.85 / 14.77 | 13.25 / 13.11 | 11.52 / 11.69 | 8.83 / 9.02 | 6.91 / 7.24 | 5.27 / 5.12 | 1.58 / 2.40 | -0.52 / -1.28 | -2.00 / -2.43 | -3.30 / -4.03 | -5.31 / -5.46 |

The gain falls 3 dB under its 5 MHz value near 14 MHz (0.9 GHz) and 15 MHz (2.4 GHz), by
interpolation; rejection 5 vs 100 MHz 17.95 dB (0.9 GHz) and 16.77 dB (2.4 GHz), against the rx
bench's two-tone 17.75 dB (README's sign-off run) and 17.15 dB (rx_2400 above). Halving each tone's EMF moves the gain by at most 0.23 dB (0.9 GHz) and 0.60 dB
(2.4 GHz) up to 50 MHz, and by up to 1.40 and 2.26 dB from 70 MHz on (see below).

Wake-up (wakeup bench, tt, 0.9 GHz, en at 20 ns): bias_en 0.058 us after en, lo_en and pre 0.133 us,
pre released and dac_en 0.533 us, gain within 1 dB of its final value from 0.628 us (the row's t_us,
limit 1 us), ready 1.033 us (ready_margin_us 0.405); final tone at node M 93.1 mV (I), 93.0 mV (Q).

## How each curve is taken

- **Gain and S11** are the rx bench's own figures (`doc/benches.md`, rx): gain_i_db and gain_q_db
  (node M, I+ minus I-, at 5 MHz over the EMF of a -35 dBm tone at flo + 5 MHz, with the second
  tone at flo + 100 MHz on) and s11_db at flo + 5 MHz from the reflected wave; each run settled
  (node M within 10 mV of V_CM), or it prints no figure.
- **Gain against offset** comes from the offset bench (`benches/curves_offset.sp`,
  `doc/benches.md`): twelve tones at once, one run a LO, each read by a single-bin DFT over the
  rx bench's 200 ns window (one 5 MHz period, so every tone is orthogonal to the others). The level,
  -47 dBm a tone, puts the twelve tones' sum at about the rx bench's node-M swing. Linearity: the
  same runs with each tone 6 dB lower (`--at pdbm=-53.02`, black crosses) move the gain by at most
  0.28 dB up to 50 MHz at 2.4 GHz (0.60 dB at 40 MHz on Q) and 0.23 dB at 0.9 GHz, with no
  systematic sign (no compression). From 70 MHz on, where node M holds a few mV, the two levels
  differ by up to 2.3 dB with either sign, I and Q alike: the loop's own noise and spurs at node M
  in a 5 MHz bin, not the tones; the spread of the crosses there is the curve's uncertainty. Raising
  the tones from 50 MHz on by 12 dB to lift them over that floor moved node M's common mode by 30 mV
  over the window, and the run was refused (doc/failures.md).
- **Noise figure** is the noise bench's nf_db (doc/blocks/noise.md): .noise on the frozen
  equivalent whose RF termination is fitted to the running mixer's measured input admittance, plus
  0.91 dB, printed only where the frozen gain is within 0.5 dB and the frozen S11 within 1 dB of the
  bench's own switching run at that LO. A LO whose check fails would be drawn as a dotted line with
  no point (none did). The curve's points are the runs at tt, 0.9 and 2.4 GHz, and six more LOs, on
  the cells before the LNTA's bias was shaped over corners (doc/failures.md 58); with the shaped
  bias the noise bench at tt reads 3.69 dB at 2.4 GHz and 3.48 dB at 0.9 GHz (`signoff sim
  signoff/hinrex.toml noise --corner tt,ss_cold,ss_hot,ff_hot --at flo=0.9e9,2.4e9 -j 8`, commit
  2efee69's cells), 0.1 dB under the curve's points. `make curves` runs the noise bench at this
  curve's LOs, and `doc/curves.py` draws whichever `noise_F` runs its folder holds.
- **Wake-up** is one run of the wakeup bench: the deck writes node M and ready (wakeup.dat) and the
  sequencer's steps (wakeup_seq.dat); `doc/curves.py` takes the 5 MHz envelope and the settled time
  with `benches/wakeup_post.py`'s own functions, so the marked time is the row's figure.
- **Layout**: KLayout's view of each drawn cell's GDS with the kit's layer colours, placed on axes
  in um from the cell's box.
