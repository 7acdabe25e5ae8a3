# The crossing, attempt 2: networks tuned without a small MIM

One of the records of the three attempts on the crossing slow_rcbcs (slow transistors,
res and cap bcs; signoff/hogdband.toml's corner, docs/failures.md 46), where the band's
least, Sdd21 at 140 GHz and the noise figure miss: 7.45 dB, 14.00 dB and 10.43 dB on this
design (the sign-off configuration's rows s21_band, s21_140, nf_140). The others are
docs/attempts/crossing_1.md, crossing_2.md and crossing_3.md; the cause and the analysis are
docs/attempts/crossing_analysis.md. An attempt must hold the band, Sdd21 at 140 GHz and the
noise figure at both crossings, and keep every row at each corner where it holds now
(Sdd11, each stage's and the chain's mu, and Sdd22 at slow and at tt, 85 C).

## What was changed

Each small series MIM's tuning moved to a line, which has no corner: beside each core's
series MIM the stage level puts a 300 fF cap_cmim (14 um square, about 3.8 ohm at 140 GHz),
so the block is about 310 fF and the MIM corner moves the network by about 0.4 ohm; the
series reactance that the small MIM gave is now a 70 ohm line (att2_se) from the block to
the stage's out, and the collector shunt lines are att2_sh at 70 ohm. Swept: att2_sh at 80,
90 and 100 pH with att2_se at 100 pH (in a scratch grid of shunt lines from 50 to 100 pH
against series lines from 20 to 100 pH on the extracted netlists, not kept, only these put
the gain's peak inside 100 to 200 GHz, where the sparam bench's post step reads it). The change is docs/attempts/crossing_2.patch (the stage levels and cells/lines.spice;
the added MIMs are kit devices in no layout).

## How to run it

`make crossing-attempt-2`, which clones the repository into build/attempts/crossing_2,
applies docs/attempts/crossing_2.patch there, redraws the copy's layout (`make layout`) and
runs, from the copy's root:

```
signoff sim signoff/hogdband.toml sparam noise -j 4 --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att2_sh=80e-12,90e-12,100e-12 --at att2_se=100e-12 \
  --out build/signoff/crossing_2.1
signoff sim signoff/hogdband.toml stage_input stage_gain -j 4 --corner fast,fast_rcwcs \
  --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att2_sh=80e-12,90e-12,100e-12 --at att2_se=100e-12 --out build/signoff/crossing_2.1.stages
python3 -m hogdband.attempts build/signoff/crossing_2.1/spec/values.csv \
  --rows s21_140,s21_band,nf_140,s11_140,s22_140,mu_dd_chain,mu_cc_chain
python3 -m hogdband.attempts build/signoff/crossing_2.1.stages/spec/values.csv \
  --rows mu_dd_input,mu_cc_input,mu_dd_gain,mu_cc_gain
```

(the attempts tool from the repository's root; the target writes both tables into
build/attempts/crossing_2.md). The product is not edited.

## Figures of this run

`make crossing-attempt-2` at commit 1112be6d41e7, extraction (the copy's drawing), the sparam and
noise benches at the 20 points (tt, slow and fast, the lock's corners, and the crossings
slow_rcbcs and fast_rcwcs, each at 2.375 and 2.625 V and -20 and 85 C) and the stage
benches at fast and fast_rcwcs; each row's worst over the points and how many points miss
it. The tables are those the target wrote (hogdband/attempts.py), pasted:

Setting 1, `--at att2_sh=80e-12,90e-12,100e-12 --at att2_se=100e-12` (build/attempts/crossing_2/build/signoff/crossing_2.1), the sparam and noise benches:

| att2_se | att2_sh | s21_140, worst (misses) | s21_band, worst (misses) | nf_140, worst (misses) | s11_140, worst (misses) | s22_140, worst (misses) | mu_dd_chain, worst (misses) | mu_cc_chain, worst (misses) |
|---|---|---|---|---|---|---|---|---|
| 1e-10 | 8e-11 | 7.36 dB at slow_rcbcs, 2.375 V, 85 C (10 of 20) | 5.74 dB at slow_rcbcs, 2.375 V, 85 C (9 of 20) | 12.06 dB at slow_rcbcs, 2.375 V, 85 C (4 of 20) | -8.39 dB at fast_rcwcs, 2.625 V, -20 C (0 of 20) | -4.52 dB at fast_rcwcs, 2.625 V, -20 C (10 of 20) | 1.01 at fast_rcwcs, 2.625 V, -20 C (20 of 20) | 0.63 at fast, 2.625 V, -20 C (20 of 20) |
| 1e-10 | 9e-11 | 9.33 dB at slow_rcbcs, 2.375 V, 85 C (8 of 20) | 7.95 dB at slow_rcbcs, 2.375 V, 85 C (8 of 20) | 11.40 dB at slow_rcbcs, 2.375 V, 85 C (4 of 20) | -8.27 dB at fast_rcwcs, 2.625 V, -20 C (0 of 20) | -4.97 dB at fast_rcwcs, 2.625 V, -20 C (10 of 20) | 1.01 at fast_rcwcs, 2.625 V, -20 C (20 of 20) | 0.63 at fast, 2.625 V, -20 C (20 of 20) |
| 1e-10 | 1e-10 | 9.83 dB at slow_rcbcs, 2.375 V, 85 C (8 of 20) | 6.06 dB at slow_rcbcs, 2.375 V, 85 C (7 of 20) | 11.07 dB at slow_rcbcs, 2.375 V, 85 C (4 of 20) | -8.14 dB at fast_rcwcs, 2.625 V, -20 C (0 of 20) | -4.25 dB at fast_rcwcs, 2.375 V, -20 C (16 of 20) | 1.01 at fast_rcwcs, 2.625 V, -20 C (20 of 20) | 0.58 at fast, 2.625 V, -20 C (20 of 20) |

The same setting, the stage benches at fast and fast_rcwcs (crossing_2.1.stages):

| att2_se | att2_sh | mu_dd_input, worst (misses) | mu_cc_input, worst (misses) | mu_dd_gain, worst (misses) | mu_cc_gain, worst (misses) |
|---|---|---|---|---|---|
| 1e-10 | 8e-11 | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.02 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) |
| 1e-10 | 9e-11 | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) |
| 1e-10 | 1e-10 | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) | 1.01 at fast_rcwcs, 2.625 V, -20 C (8 of 8) |

## What it shows

The network's tuning no longer follows the MIM corner, but the series line carries the
signal into a base of a few tens of ohms: its loss at the slow corner's Q (15) sits in
series with the base, where the small MIM's was nil. Sdd21 at 140 GHz falls to 7.4 to
9.8 dB at slow_rcbcs, 2.375 V, 85 C, the noise figure rises to 11.1 to 12.1 dB, and every
mu row misses. Not kept.
