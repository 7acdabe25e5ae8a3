# The crossing, attempt 3: double-tuned interstage networks

One of the records of the three attempts on the crossing slow_rcbcs (slow transistors,
res and cap bcs; signoff/hogdband.toml's corner, docs/failures.md 46), where the band's
least, Sdd21 at 140 GHz and the noise figure miss: 7.45 dB, 14.00 dB and 10.43 dB on this
design (the sign-off configuration's rows s21_band, s21_140, nf_140). The others are
docs/attempts/crossing_1.md, crossing_2.md and crossing_3.md; the cause and the analysis are
docs/attempts/crossing_analysis.md. An attempt must hold the band, Sdd21 at 140 GHz and the
noise figure at both crossings, and keep every row at each corner where it holds now
(Sdd11, each stage's and the chain's mu, and Sdd22 at slow and at tt, 85 C).

## What was changed

Each network (and stage 3's output) double-tuned, so that its passband is wider than the
MIM's shift: beside the collector's shunt line (70 ohm; 53.9 pH in the gain stages, 52.3 pH
in the input stage) a second 70 ohm shunt line runs from the stage's out node (the port side
of the series MIM) to an AC ground, a 300 fF cap_cmim with 35.5 ohm across it (the out
node's DC path, and the loss that keeps mu at low frequencies): 129 pH in the gain stages,
87.4 pH in the input stage. The series MIMs 2.85 um (about 12 fF) and 3.54 um (about 19 fF)
square, the strip 9.5 pH, the input line 69.8 pH. The values are where a Nelder-Mead search of the
extracted netlists over the same points as attempt 1's found the best least margin (a
scratch run, not kept); the figures below are this target's run on the drawing. The change is docs/attempts/crossing_3.patch (the stage levels, cells/lines.spice,
the cells' series MIMs and layout/draw.py's; the added MIMs are kit devices in no layout,
the resistor ideal).

## How to run it

`make crossing-attempt-3`, which clones the repository into build/attempts/crossing_3,
applies docs/attempts/crossing_3.patch there, redraws the copy's layout (`make layout`) and
runs, from the copy's root:

```
signoff sim signoff/hogdband.toml sparam noise -j 4 --at vdd=2.375,2.625 --at temp=-20,85 \
  --out build/signoff/crossing_3.1
signoff sim signoff/hogdband.toml stage_input stage_gain -j 4 --corner fast,fast_rcwcs \
  --at vdd=2.375,2.625 --at temp=-20,85 --out build/signoff/crossing_3.1.stages
python3 -m hogdband.attempts build/signoff/crossing_3.1/spec/values.csv \
  --rows s21_140,s21_band,nf_140,s11_140,s22_140,mu_dd_chain,mu_cc_chain
python3 -m hogdband.attempts build/signoff/crossing_3.1.stages/spec/values.csv \
  --rows mu_dd_input,mu_cc_input,mu_dd_gain,mu_cc_gain
```

(the attempts tool from the repository's root; the target writes both tables into
build/attempts/crossing_3.md). The product is not edited.

## Figures of this run

`make crossing-attempt-3` at commit 1112be6d41e7, extraction (the copy's drawing), the sparam and
noise benches at the 20 points (tt, slow and fast, the lock's corners, and the crossings
slow_rcbcs and fast_rcwcs, each at 2.375 and 2.625 V and -20 and 85 C) and the stage
benches at fast and fast_rcwcs; each row's worst over the points and how many points miss
it. The tables are those the target wrote (hogdband/attempts.py), pasted:

Setting 1, `` (build/attempts/crossing_3/build/signoff/crossing_3.1), the sparam and noise benches:

| s21_140, worst (misses) | s21_band, worst (misses) | nf_140, worst (misses) | s11_140, worst (misses) | s22_140, worst (misses) | mu_dd_chain, worst (misses) | mu_cc_chain, worst (misses) |
|---|---|---|---|---|---|---|
| 16.03 dB at slow_rcbcs, 2.375 V, 85 C (0 of 20) | 12.31 dB at slow, 2.375 V, 85 C (3 of 20) | 10.29 dB at slow_rcbcs, 2.375 V, 85 C (3 of 20) | -7.29 dB at fast_rcwcs, 2.625 V, -20 C (0 of 20) | -2.70 dB at fast_rcwcs, 2.625 V, -20 C (13 of 20) | 1.03 at fast_rcwcs, 2.625 V, -20 C (10 of 20) | 1.06 at fast, 2.625 V, -20 C (0 of 20) |

The same setting, the stage benches at fast and fast_rcwcs (crossing_3.1.stages):

| mu_dd_input, worst (misses) | mu_cc_input, worst (misses) | mu_dd_gain, worst (misses) | mu_cc_gain, worst (misses) |
|---|---|---|---|
| 1.08 at fast_rcwcs, 2.625 V, -20 C (0 of 8) | 1.12 at fast, 2.625 V, -20 C (0 of 8) | 1.02 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.04 at fast_rcwcs, 2.625 V, -20 C (4 of 8) |

## What it shows

The wider passband is bought with gain at slow, 85 C: Sdd21 at 140 GHz 16.03 dB at
slow_rcbcs, the band's least 12.31 dB at the lock's slow, 2.375 V, 85 C (a row that holds
now is lost), NF 10.29 dB at slow_rcbcs; the second shunt line at stage 3's output pins
moves Sdd22, and the stages' mu falls at fast_rcwcs (the chain's mu_dd 1.03, the gain
stage's 1.02). Not kept.
