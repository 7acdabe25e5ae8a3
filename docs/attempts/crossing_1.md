# The crossing, attempt 1: the networks retuned in this design's form

One of the records of the three attempts on the crossing slow_rcbcs (slow transistors,
res and cap bcs; signoff/hogdband.toml's corner, docs/failures.md 46), where the band's
least, Sdd21 at 140 GHz and the noise figure miss: 7.45 dB, 14.00 dB and 10.43 dB on this
design (the sign-off configuration's rows s21_band, s21_140, nf_140). The others are
docs/attempts/crossing_1.md, crossing_2.md and crossing_3.md; the cause and the analysis are
docs/attempts/crossing_analysis.md. An attempt must hold the band, Sdd21 at 140 GHz and the
noise figure at both crossings, and keep every row at each corner where it holds now
(Sdd11, each stage's and the chain's mu, and Sdd22 at slow and at tt, 85 C).

## What was changed

The centre of every network moved down between the two MIM corners and the networks
staggered (the input stage's output network below the gain stages'), with the collector
shunt lines at 70 ohm (the top of the lines' 60 to 70 ohm range: less of the line's own
capacitance at the collector, so a longer line of less loss): the gain stages' shunt lines
55.4 pH (51.9 pH at 60 ohm before), their series MIMs 2.65 um square (about 10.5 fF; 9 fF
before), the strip 9.4 pH (9.2), the loads 7.73 um of rppd (7.58); the input stage's shunt
lines 53.5 pH (51.3 pH at 60 ohm), its series MIMs 3.37 um (about 17 fF; 12.6 fF), the input
line 71.4 pH (72), the input block 8 x 16.1 um (8 x 15); both stages' output port shunts
2.4 um of rppd (about 1.4 kohm; 1.87 um, 1.1 kohm). The values are where a Nelder-Mead search of the
extracted netlists (the MIMs and resistors edited in the extracted cells, the lines at the
stage level; a scratch run, not kept in the repository) found the best least margin over
points of the lock's corners and the crossings; the figures below are this target's
run on the drawing. The change is docs/attempts/crossing_1.patch (the cells, the stage
levels and layout/draw.py's sizes; the copy's drawing passes DRC and LVS,
`signoff run signoff/core.toml`).

## How to run it

`make crossing-attempt-1`, which clones the repository into build/attempts/crossing_1,
applies docs/attempts/crossing_1.patch there, redraws the copy's layout (`make layout`) and
runs, from the copy's root:

```
signoff sim signoff/hogdband.toml sparam noise -j 4 --at vdd=2.375,2.625 --at temp=-20,85 \
  --out build/signoff/crossing_1.1
signoff sim signoff/hogdband.toml stage_input stage_gain -j 4 --corner fast,fast_rcwcs \
  --at vdd=2.375,2.625 --at temp=-20,85 --out build/signoff/crossing_1.1.stages
python3 -m hogdband.attempts build/signoff/crossing_1.1/spec/values.csv \
  --rows s21_140,s21_band,nf_140,s11_140,s22_140,mu_dd_chain,mu_cc_chain
python3 -m hogdband.attempts build/signoff/crossing_1.1.stages/spec/values.csv \
  --rows mu_dd_input,mu_cc_input,mu_dd_gain,mu_cc_gain
```

(the attempts tool from the repository's root; the target writes both tables into
build/attempts/crossing_1.md). The product is not edited.

## Figures of this run

`make crossing-attempt-1` at commit 1112be6d41e7, extraction (the copy's drawing), the sparam and
noise benches at the 20 points (tt, slow and fast, the lock's corners, and the crossings
slow_rcbcs and fast_rcwcs, each at 2.375 and 2.625 V and -20 and 85 C) and the stage
benches at fast and fast_rcwcs; each row's worst over the points and how many points miss
it. The tables are those the target wrote (hogdband/attempts.py), pasted:

Setting 1, `` (build/attempts/crossing_1/build/signoff/crossing_1.1), the sparam and noise benches:

| s21_140, worst (misses) | s21_band, worst (misses) | nf_140, worst (misses) | s11_140, worst (misses) | s22_140, worst (misses) | mu_dd_chain, worst (misses) | mu_cc_chain, worst (misses) |
|---|---|---|---|---|---|---|
| 16.75 dB at slow_rcbcs, 2.375 V, 85 C (0 of 20) | 12.88 dB at slow_rcbcs, 2.375 V, 85 C (2 of 20) | 10.02 dB at slow_rcbcs, 2.375 V, 85 C (1 of 20) | -6.98 dB at fast_rcwcs, 2.625 V, -20 C (1 of 20) | -2.96 dB at fast_rcwcs, 2.625 V, -20 C (10 of 20) | 1.07 at fast_rcwcs, 2.375 V, -20 C (0 of 20) | 1.07 at fast_rcwcs, 2.375 V, 85 C (0 of 20) |

The same setting, the stage benches at fast and fast_rcwcs (crossing_1.1.stages):

| mu_dd_input, worst (misses) | mu_cc_input, worst (misses) | mu_dd_gain, worst (misses) | mu_cc_gain, worst (misses) |
|---|---|---|---|
| 1.06 at fast_rcwcs, 2.625 V, -20 C (0 of 8) | 1.07 at fast_rcwcs, 2.375 V, 85 C (0 of 8) | 1.04 at fast_rcwcs, 2.625 V, -20 C (2 of 8) | 1.07 at fast_rcwcs, 2.375 V, 85 C (0 of 8) |

## What it shows

On the drawing the retuned networks miss by about a tenth of a dB each at once: the band's
least 12.88 dB at slow_rcbcs, 2.375 V, 85 C and 12.98 dB at the lock's slow, 2.375 V, 85 C
(13.09 dB there on this design, so a row that holds now is lost), NF 10.02 dB at slow_rcbcs,
Sdd11 -6.98 dB at fast_rcwcs, 2.625 V, -20 C and the gain stage's mu_dd 1.04 at fast_rcwcs.
Centring the networks between the MIM corners costs the band at the lock's slow corner
what it gains at the crossing; the staggering that widens the band lowers the gain at
slow, 85 C, and the larger series MIMs that win it back raise the gain at fast, where each
stage's mu falls. Not kept.
