# The crossing slow_rcbcs: cause and analysis

The analysis beside the three attempts (docs/attempts/crossing_1.md, crossing_2.md and
crossing_3.md) on the crossing slow_rcbcs (signoff/hogdband.toml: ss transistors, hbt wcs,
res and cap bcs, at 2.375 and 2.625 V and -20 and 85 C; docs/failures.md 46). On this design,
extracted (the sign-off configuration's benches, `signoff sim signoff/hogdband.toml sparam
noise` at the crossing): the band's least 7.45 to 8.04 dB (limit 13 dB), Sdd21 at 140 GHz
14.00 and 14.45 dB at 85 C (limit 16 dB), NF 10.43 and 10.33 dB at 85 C (limit 10 dB), the
gain's peak at 143.5 to 147.5 GHz against 140 to 143.5 GHz at the lock's slow corner.

## The cause, run

`make crossing-attempt-cause` applies docs/attempts/crossing_cause.patch: only the six small
series MIMs (lna_gain's 9 fF and lna_input's 12.6 fF, each half) drawn and written
sqrt(1.1 / 0.9) = 1.1055 times wider and longer, so that at the cap corner bcs they have
the capacitance they have at wcs while every other MIM keeps its corner. The target's
tables (commit 1112be6d41e7, extraction; its worst over all 20 points, where the
lock's slow corner now has the larger MIMs too):

Setting 1, `` (build/attempts/crossing_cause/build/signoff/crossing_cause.1), the sparam and noise benches:

| s21_140, worst (misses) | s21_band, worst (misses) | nf_140, worst (misses) | s11_140, worst (misses) | s22_140, worst (misses) | mu_dd_chain, worst (misses) | mu_cc_chain, worst (misses) |
|---|---|---|---|---|---|---|
| 16.27 dB at slow_rcbcs, 2.375 V, 85 C (0 of 20) | 11.55 dB at slow, 2.375 V, 85 C (3 of 20) | 10.08 dB at slow_rcbcs, 2.375 V, 85 C (1 of 20) | -6.92 dB at fast_rcwcs, 2.625 V, -20 C (2 of 20) | -2.85 dB at fast_rcwcs, 2.625 V, -20 C (12 of 20) | 1.08 at fast_rcwcs, 2.625 V, -20 C (0 of 20) | 1.09 at fast_rcwcs, 2.375 V, 85 C (0 of 20) |

The same setting, the stage benches at fast and fast_rcwcs (crossing_cause.1.stages):

| mu_dd_input, worst (misses) | mu_cc_input, worst (misses) | mu_dd_gain, worst (misses) | mu_cc_gain, worst (misses) |
|---|---|---|---|
| 1.08 at fast_rcwcs, 2.625 V, -20 C (0 of 8) | 1.09 at fast_rcwcs, 2.375 V, 85 C (0 of 8) | 1.06 at fast_rcwcs, 2.625 V, -20 C (0 of 8) | 1.09 at fast_rcwcs, 2.375 V, 85 C (0 of 8) |

At slow_rcbcs alone (the run's spec/values.csv and post logs; this design in brackets):

| point | band's least, dB | Sdd21 at 140 GHz, dB | NF at 140 GHz, dB | gain's peak, GHz |
|---|---|---|---|---|
| 2.375 V, -20 C | 14.00 (8.04) | 21.86 (17.39) | 7.28 (7.70) | 143 (147) |
| 2.625 V, -20 C | 13.45 (7.45) | 21.53 (16.84) | 7.34 (7.80) | 143.5 (147.5) |
| 2.375 V, 85 C | 12.70 (7.76) | 16.27 (14.00) | 10.08 (10.43) | 140 (143.5) |
| 2.625 V, 85 C | 13.13 (8.02) | 16.86 (14.45) | 9.98 (10.33) | 140 (144) |

With those six MIMs at their wcs capacitance the crossing comes back to within 0.4 dB of
the lock's slow corner (the band 13.09 and 13.40 dB at 85 C there): the small series MIMs
carry the miss; the other passives at bcs (the resistors, the other MIMs) take about
0.4 dB of band at 2.375 V, 85 C.

## Why the miss stays

- Each network steps the collector (about 0.7 kohm with the shunt line's loss at Q 15) down
  to the next base (a few tens of ohms) with one series element. The small MIM is that
  element: lossless, but it stores a large share of the network's energy, and a
  resonance moves by half the share of the energy stored in an element times that
  element's relative change (Foster's reactance theorem). With the MIM at -10% and the
  slow HBT, the three networks move up together by 3.5 to 4 GHz (the cause run above).
- Taking the element's reactance from a line (attempt 2) removes the corner but puts the
  line's loss (Q 15 at the slow corner) in series with the base: Sdd21 at 140 GHz 7.4 to
  9.8 dB and NF 11.1 to 12.1 dB at slow_rcbcs, 85 C. A MIM is the only low-loss series
  element the kit gives here, and every MIM moves with the same corner.
- Holding the band through the shift needs the passband about 4 GHz wider at slow, 85 C at
  the same gain. On this design the slow, hot gain is bounded by the collector shunt lines'
  loss (design review R17; the architecture's budget: 5.1 and 7.8 dB of the 16.71 dB), and
  the band already holds with 0.09 dB at the lock's slow corner. Retuning and staggering in
  this form (attempt 1) and double-tuning (attempt 3) each trade the band at one MIM corner
  against the other, the gain at slow, 85 C against the stages' mu at fast_rcwcs, and
  Sdd11 at fast_rcwcs: the best of them, attempt 1, misses by 0.1 dB on four rows at once
  and loses the band at the lock's slow corner (12.98 dB).

So the rows s21_140, s21_band and nf_140 stay on signoff/pending, unmet at slow_rcbcs with
this design's figures; every other point of theirs holds.
