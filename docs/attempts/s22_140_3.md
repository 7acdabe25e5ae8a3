# s22_140, attempt 3: the gain stages' collector loads at 2 kohm, their lines swept

One of the four records that the locked row s22_140 names (out_of_reach): the output match
Sdd22 at 140 GHz, at most -7 dB at the 12 points, extracted. This is docs/failures.md, 16's
attempt 6, the third of the three attempts on this design; the others are
docs/attempts/s22_140_1.md and s22_140_2.md, the analysis docs/attempts/s22_140_analysis.md.

## What was changed

Not a network after the output but stage 3's own collector: the spread of Sdd22 over the
corners comes from the collector's capacitance moving the output network's centre (design
review R30), and a lower parallel resistance at the collector flattens that spread. The
gain stages' collector loads (lna_gain's xrpp, xrpn, rppd from each collector to vloc)
go from 4 kohm (w 0.5 um, l 7.58 um) to 2 kohm (l 3.665 um, the base feeds' resistor), in
the cell and in the drawing alike (layout/draw.py), so the runs simulate the redrawn
core's extraction and LVS would still match; the gain stages' collector lines (51.9 pH in
the product) are swept 50.5 to 53.5 pH to re-centre the network. Stages 2 and 3 are the
one cell, so both change.

The change is docs/attempts/s22_140_3.patch (cells/lna_gain.spice, layout/draw.py and
cells/stage_gain.spice, whose collector lines take the global parameter att3_lc, 53.5 pH,
the attempt's best Sdd22, unless `--at` sets it), the way tests/faults/gain_load_tenth.patch
changes the same loads.

## How to run it

`make s22-attempt-3`, which does, from the repository's root:

```
git clone -q . build/attempts/s22_140_3
git -C build/attempts/s22_140_3 apply $PWD/docs/attempts/s22_140_3.patch
make -C build/attempts/s22_140_3 layout          # lna_gain redrawn with the 2 kohm loads
cd build/attempts/s22_140_3
signoff sim signoff/hogdband.toml sparam -j 2 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att3_lc=50.5e-12,51e-12,51.5e-12,51.9e-12,52e-12,52.5e-12,53e-12,53.5e-12 --out build/signoff/s22_140_3.1
python3 -m hogdband.attempts build/signoff/s22_140_3.1/spec/values.csv --rows s22_140,s21_140,s21_band,mu_dd_chain
```

(the target writes the table into build/attempts/s22_140_3.md). The extracted lna_gain of
the copy's runs holds the 2 kohm loads (its rppd from c_p and c_n to vloc at l 3.665 um,
read in a run's cells.spice). The product is not edited.

## Figures of this run

`make s22-attempt-3` at commit fab144237a54 (the copy's run folder
build/attempts/s22_140_3/build/signoff/s22_140_3.1), extraction, the sparam bench at the 12
points; each collector line's (att3_lc, in H) worst over the points and how many points
miss the row. The table is the one the target wrote (hogdband/attempts.py), pasted:

Setting 1, `--at att3_lc=50.5e-12,51e-12,51.5e-12,51.9e-12,52e-12,52.5e-12,53e-12,53.5e-12` (build/attempts/s22_140_3/build/signoff/s22_140_3.1):

| att3_lc | s22_140, worst (misses) | s21_140, worst (misses) | s21_band, worst (misses) | mu_dd_chain, worst (misses) |
|---|---|---|---|---|
| 5.05e-11 | -3.11 dB at fast, 2.625 V, -20 C (6 of 12) | 15.24 dB at slow, 2.375 V, 85 C (2 of 12) | 11.10 dB at slow, 2.375 V, 85 C (4 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |
| 5.1e-11 | -3.37 dB at fast, 2.625 V, -20 C (6 of 12) | 15.52 dB at slow, 2.375 V, 85 C (1 of 12) | 11.65 dB at slow, 2.375 V, 85 C (4 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |
| 5.15e-11 | -3.65 dB at fast, 2.625 V, -20 C (6 of 12) | 15.76 dB at slow, 2.375 V, 85 C (1 of 12) | 12.18 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |
| 5.19e-11 | -3.89 dB at fast, 2.625 V, -20 C (6 of 12) | 15.90 dB at slow, 2.375 V, 85 C (1 of 12) | 12.39 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |
| 5.2e-11 | -3.96 dB at fast, 2.625 V, -20 C (6 of 12) | 15.93 dB at slow, 2.375 V, 85 C (1 of 12) | 12.34 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.625 V, -20 C (0 of 12) |
| 5.25e-11 | -4.30 dB at fast, 2.625 V, -20 C (6 of 12) | 16.05 dB at slow, 2.375 V, 85 C (0 of 12) | 12.06 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.625 V, -20 C (0 of 12) |
| 5.3e-11 | -4.68 dB at fast, 2.625 V, -20 C (2 of 12) | 16.11 dB at slow, 2.375 V, 85 C (0 of 12) | 11.76 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |
| 5.35e-11 | -5.09 dB at fast, 2.625 V, -20 C (2 of 12) | 16.11 dB at slow, 2.375 V, 85 C (0 of 12) | 11.43 dB at slow, 2.375 V, 85 C (2 of 12) | 1.09 at slow, 2.375 V, -20 C (0 of 12) |

## Beside the figures docs/failures.md quoted

| figure | docs/failures.md, 16, attempt 6 | this run |
|---|---|---|
| 53.5 pH: Sdd22, worst | -5.09 dB | -5.09 dB at fast, 2.625 V, -20 C |
| 53.5 pH: Sdd21 at 140 GHz, slow hot | 16.11 dB | 16.11 dB |
| 53.5 pH: band's least, slow hot | 11.43 dB | 11.43 dB |
| 52.5 pH: Sdd22, Sdd21 at 140 GHz, band | -4.31, 16.05, 12.06 dB | -4.30, 16.05, 12.06 dB |

The run reproduces the quoted figures (Sdd22 at 52.5 pH -4.30 dB here, -4.31 dB quoted).
Not quoted before: at 51.9 pH, the product's line, the 2 kohm loads alone take Sdd22 at
fast cold from -3.13 to -3.89 dB and the band at slow hot from 13.12 to 12.39 dB; with the
line at 53.5 pH only the two fast, -20 C points still miss Sdd22 (-5.15 and -5.09 dB).

## What it shows

Halving the loads narrows the spread, but far from enough: the best line gives Sdd22
-5.09 dB at fast cold, and on the way the band at slow hot falls to 11.43 dB (the loads'
resistance is in parallel with the collector at every corner, and slow, 85 C has no gain
to give). Every line that keeps the band's least above 12 dB leaves Sdd22 at -4.30 dB
or worse. The 4 kohm loads stay (README, "Design point").
