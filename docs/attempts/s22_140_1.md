# s22_140, attempt 1: a network after stage 3 at the output bound's centre

One of the four records that the locked row s22_140 names (out_of_reach): the output match
Sdd22 at 140 GHz, at most -7 dB at the 12 points, extracted. This is docs/failures.md, 16's
attempt 4, the first of the three attempts on this design (the design point of the README,
"Design point"); the others are docs/attempts/s22_140_2.md and s22_140_3.md, the analysis
docs/attempts/s22_140_analysis.md.

## What was changed

The output bound (`make output-bound`, design review R18) puts the centre of the smallest
disk that holds the 12 points' Sdd22 at a = -0.30 - 0.25j: a network that presents that to
stage 3 (about 24 + 14j ohm a half) brings every point to the bound, -7.37 dB. The network
built for it sits between stage 3 and the output pins, in each half: a 45 pH line (the
project's tline: 60 ohm, its capacitance split at its ends, the corner's qline) from stage
3's output to the output pin, and 20 fF from the output pin to ground (an ideal capacitor,
as in the attempt that docs/failures.md quotes). Swept: the line at 40, 45 and 50 pH, the
capacitor at 20, 24 and 28 fF. Also run: the same 20 fF as a drawn MIM (cap_cmim 3.6 um
square, which follows the corner's MIM, +-10%) in place of the ideal capacitor.

The change is docs/attempts/s22_140_1.patch (cells/hogdband.spice only: stage 3's outputs
to o3_p, o3_n; the line and the capacitor; att1_l, att1_c and att1_cw as global
parameters, so that the sweep is `--at`).

## How to run it

`make s22-attempt-1`, which does, from the repository's root:

```
git clone -q . build/attempts/s22_140_1
git -C build/attempts/s22_140_1 apply $PWD/docs/attempts/s22_140_1.patch
make -C build/attempts/s22_140_1 layout
cd build/attempts/s22_140_1
signoff sim signoff/hogdband.toml sparam -j 2 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att1_l=40e-12,45e-12,50e-12 --at att1_c=20e-15,24e-15,28e-15 --out build/signoff/s22_140_1.1
signoff sim signoff/hogdband.toml sparam -j 2 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att1_c=1e-21 --at att1_cw=3.6e-6 --out build/signoff/s22_140_1.2
python3 -m hogdband.attempts build/signoff/s22_140_1.K/spec/values.csv --rows s22_140,s21_140,s21_band,mu_dd_chain
```

(the last once for each run, K = 1, 2; the target writes both tables into
build/attempts/s22_140_1.md). The product is not edited.

## Figures of this run

`make s22-attempt-1` at commit fab144237a54 (the copy's run folders
build/attempts/s22_140_1/build/signoff/s22_140_1.1 and .2), extraction, the sparam bench at
the 12 points; each setting's worst over the points and how many points miss the row. The
tables are those the target wrote (hogdband/attempts.py), pasted:

Setting 1, `--at att1_l=40e-12,45e-12,50e-12 --at att1_c=20e-15,24e-15,28e-15` (build/attempts/s22_140_1/build/signoff/s22_140_1.1):

| att1_c | att1_l | s22_140, worst (misses) | s21_140, worst (misses) | s21_band, worst (misses) | mu_dd_chain, worst (misses) |
|---|---|---|---|---|---|
| 2e-14 | 4e-11 | -6.63 dB at fast, 2.625 V, -20 C (2 of 12) | 15.88 dB at slow, 2.375 V, 85 C (1 of 12) | 11.20 dB at slow, 2.375 V, 85 C (2 of 12) | 1.07 at slow, 2.625 V, -20 C (0 of 12) |
| 2e-14 | 4.5e-11 | -7.51 dB at slow, 2.375 V, 85 C (0 of 12) | 15.68 dB at slow, 2.375 V, 85 C (1 of 12) | 11.06 dB at slow, 2.375 V, 85 C (2 of 12) | 1.07 at slow, 2.625 V, -20 C (0 of 12) |
| 2e-14 | 5e-11 | -6.71 dB at slow, 2.375 V, 85 C (4 of 12) | 15.45 dB at slow, 2.375 V, 85 C (1 of 12) | 10.94 dB at slow, 2.375 V, 85 C (2 of 12) | 1.05 at fast, 2.375 V, -20 C (2 of 12) |
| 2.4e-14 | 4e-11 | -6.89 dB at slow, 2.375 V, 85 C (1 of 12) | 15.57 dB at slow, 2.375 V, 85 C (1 of 12) | 10.67 dB at slow, 2.375 V, 85 C (2 of 12) | 1.06 at slow, 2.625 V, -20 C (0 of 12) |
| 2.4e-14 | 4.5e-11 | -6.19 dB at slow, 2.375 V, 85 C (3 of 12) | 15.34 dB at slow, 2.375 V, 85 C (2 of 12) | 10.52 dB at slow, 2.375 V, 85 C (2 of 12) | 1.07 at slow, 2.625 V, -20 C (0 of 12) |
| 2.4e-14 | 5e-11 | -5.56 dB at slow, 2.375 V, 85 C (4 of 12) | 15.08 dB at slow, 2.375 V, 85 C (2 of 12) | 10.40 dB at slow, 2.375 V, 85 C (2 of 12) | 1.04 at fast, 2.375 V, -20 C (8 of 12) |
| 2.8e-14 | 4e-11 | -5.69 dB at slow, 2.375 V, 85 C (2 of 12) | 15.20 dB at slow, 2.375 V, 85 C (2 of 12) | 10.11 dB at slow, 2.375 V, 85 C (2 of 12) | 1.06 at tt, 2.625 V, -20 C (0 of 12) |
| 2.8e-14 | 4.5e-11 | -5.13 dB at slow, 2.375 V, 85 C (4 of 12) | 14.94 dB at slow, 2.375 V, 85 C (2 of 12) | 9.97 dB at slow, 2.375 V, 85 C (2 of 12) | 1.06 at fast, 2.375 V, -20 C (0 of 12) |
| 2.8e-14 | 5e-11 | -4.61 dB at slow, 2.375 V, 85 C (6 of 12) | 14.65 dB at slow, 2.375 V, 85 C (2 of 12) | 9.84 dB at slow, 2.375 V, 85 C (2 of 12) | 1.03 at fast, 2.375 V, -20 C (12 of 12) |

Setting 2, `--at att1_c=1e-21 --at att1_cw=3.6e-6` (build/attempts/s22_140_1/build/signoff/s22_140_1.2):

| att1_c | att1_cw | s22_140, worst (misses) | s21_140, worst (misses) | s21_band, worst (misses) | mu_dd_chain, worst (misses) |
|---|---|---|---|---|---|
| 1e-21 | 3.6e-06 | -6.84 dB at slow, 2.375 V, 85 C (2 of 12) | 15.51 dB at slow, 2.375 V, 85 C (1 of 12) | 10.80 dB at slow, 2.375 V, 85 C (2 of 12) | 1.07 at slow, 2.625 V, -20 C (0 of 12) |

## Beside the figures docs/failures.md quoted

| figure | docs/failures.md, 16, attempt 4 | this run |
|---|---|---|
| Sdd22, worst of 12 points, 45 pH and 20 fF | -7.51 dB (met) | -7.51 dB at slow, 2.375 V, 85 C (met) |
| Sdd21 at 140 GHz at slow, 2.375 V, 85 C | 15.68 dB | 15.68 dB |
| band's least at slow, 2.375 V, 85 C | 11.06 dB | 11.06 dB |
| chain mu dd | 1.071 | 1.07 (1.0711 in the run's values) at slow, 2.625 V, -20 C |
| 24 and 28 fF, 40 and 50 pH: Sdd22 | -5.56 to -6.89 dB | -4.61 to -6.89 dB (with 20 fF at 40 and 50 pH: -6.63 and -6.71 dB) |
| the same: Sdd21 at 140 GHz, slow hot | 14.65 to 15.88 dB | 14.65 to 15.88 dB |

The run reproduces the quoted figures; the quoted Sdd22 range of the neighbours left out
28 fF with 45 and 50 pH (-5.13 and -4.61 dB). New in this run: at 50 pH the chain's mu dd
falls under the locked 1.05 (at 2, 8 and 12 of the 12 points with 20, 24 and 28 fF;
least 1.026 at fast, -20 C), and the drawn MIM (setting 2),
10% larger at slow, misses Sdd22 there (-6.84 dB) and loses a little more gain (15.51 dB,
band 10.80 dB).

The output search's cascade of the same network on the sign-off Touchstones (`python3 -m
hogdband.output_search build/signoff/output_bound --network "T:45p:60,pC:20f" --ideal-c`,
after `make output-bound`) gives -7.56 dB, 15.69 dB and 11.07 dB at slow, 2.375 V, 85 C:
within 0.05 dB of the circuit.

## What it shows

The network meets s22_140 (-7.51 dB against -7) by moving slow, 2.375 V, 85 C from -14.67
to -7.5 dB, and that costs the gain there: s21_140 falls 1.03 dB (16.71 to 15.68 dB) and
the band's least 2.06 dB (13.12 to 11.06 dB). The lossless bound's least cost at 140 GHz
is 0.646 dB (docs/attempts/s22_140_analysis.md); this network, lossy (the line at qline 15
there) and not the cheapest centre, costs more, and over the band far more. Two rows lost
for one: not built.
