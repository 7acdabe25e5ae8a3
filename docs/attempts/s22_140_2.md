# s22_140, attempt 2: a series line, or shunt resistors, at the output pins

One of the four records that the locked row s22_140 names (out_of_reach): the output match
Sdd22 at 140 GHz, at most -7 dB at the 12 points, extracted. This is docs/failures.md, 16's
attempt 5, the second of the three attempts on this design; the others are
docs/attempts/s22_140_1.md and s22_140_3.md, the analysis docs/attempts/s22_140_analysis.md.

## What was changed

Two simple networks between stage 3 and the output pins, in each half, alone and
together: a series line (the project's tline, 60 ohm, the corner's qline) of 15, 30 or
40 pH from stage 3's output to the output pin, and a resistor from the output pin to
ground of 100, 150 or 300 ohm (an ideal resistor, as in the attempt that docs/failures.md
quotes). Every combination, with "none" for each (a 1 fH line, a 1e12 ohm resistor): 16
settings. The series line turns the reflection's phase; the resistor lowers the output's
reflection by loading it.

The change is docs/attempts/s22_140_2.patch (cells/hogdband.spice only: stage 3's outputs
to o3_p, o3_n; the line and the resistor; att2_l and att2_r as global parameters).

## How to run it

`make s22-attempt-2`, which does, from the repository's root:

```
git clone -q . build/attempts/s22_140_2
git -C build/attempts/s22_140_2 apply $PWD/docs/attempts/s22_140_2.patch
make -C build/attempts/s22_140_2 layout
cd build/attempts/s22_140_2
signoff sim signoff/hogdband.toml sparam -j 2 --corner tt,slow,fast --at vdd=2.375,2.625 --at temp=-20,85 \
  --at att2_l=1e-15,15e-12,30e-12,40e-12 --at att2_r=100,150,300,1e12 --out build/signoff/s22_140_2.1
python3 -m hogdband.attempts build/signoff/s22_140_2.1/spec/values.csv --rows s22_140,s21_140,s21_band,mu_dd_chain
```

(the target writes the table into build/attempts/s22_140_2.md). The product is not edited.

## Figures of this run

`make s22-attempt-2` at commit fab144237a54 (the copy's run folder
build/attempts/s22_140_2/build/signoff/s22_140_2.1), extraction, the sparam bench at the 12
points; each setting's worst over the points (att2_l in H, att2_r in ohm) and how many
points miss the row. The table is the one the target wrote (hogdband/attempts.py), pasted:

Setting 1, `--at att2_l=1e-15,15e-12,30e-12,40e-12 --at att2_r=100,150,300,1e12` (build/attempts/s22_140_2/build/signoff/s22_140_2.1):

| att2_l | att2_r | s22_140, worst (misses) | s21_140, worst (misses) | s21_band, worst (misses) | mu_dd_chain, worst (misses) |
|---|---|---|---|---|---|
| 1e-15 | 100 | -4.05 dB at fast, 2.625 V, -20 C (10 of 12) | 14.99 dB at slow, 2.375 V, 85 C (2 of 12) | 10.82 dB at slow, 2.375 V, 85 C (3 of 12) | 1.56 at fast, 2.625 V, -20 C (0 of 12) |
| 1e-15 | 150 | -3.81 dB at fast, 2.625 V, -20 C (6 of 12) | 15.53 dB at slow, 2.375 V, 85 C (1 of 12) | 11.53 dB at slow, 2.375 V, 85 C (2 of 12) | 1.55 at fast, 2.625 V, -20 C (0 of 12) |
| 1e-15 | 300 | -3.51 dB at fast, 2.625 V, -20 C (6 of 12) | 16.10 dB at slow, 2.375 V, 85 C (0 of 12) | 12.30 dB at slow, 2.375 V, 85 C (2 of 12) | 1.42 at fast, 2.625 V, -20 C (0 of 12) |
| 1e-15 | 1e+12 | -3.13 dB at fast, 2.625 V, -20 C (6 of 12) | 16.71 dB at slow, 2.375 V, 85 C (0 of 12) | 13.12 dB at slow, 2.375 V, 85 C (0 of 12) | 1.09 at slow, 2.625 V, -20 C (0 of 12) |
| 1.5e-11 | 100 | -3.28 dB at fast, 2.625 V, -20 C (6 of 12) | 14.65 dB at slow, 2.375 V, 85 C (2 of 12) | 10.51 dB at slow, 2.375 V, 85 C (2 of 12) | 1.45 at fast, 2.625 V, -20 C (0 of 12) |
| 1.5e-11 | 150 | -3.33 dB at fast, 2.625 V, -20 C (6 of 12) | 15.24 dB at slow, 2.375 V, 85 C (2 of 12) | 11.26 dB at slow, 2.375 V, 85 C (2 of 12) | 1.39 at fast, 2.375 V, -20 C (0 of 12) |
| 1.5e-11 | 300 | -3.38 dB at fast, 2.625 V, -20 C (6 of 12) | 15.87 dB at slow, 2.375 V, 85 C (1 of 12) | 12.08 dB at slow, 2.375 V, 85 C (2 of 12) | 1.26 at fast, 2.625 V, -20 C (0 of 12) |
| 1.5e-11 | 1e+12 | -3.42 dB at fast, 2.625 V, -20 C (6 of 12) | 16.54 dB at slow, 2.375 V, 85 C (0 of 12) | 12.99 dB at slow, 2.375 V, 85 C (1 of 12) | 1.09 at slow, 2.375 V, 85 C (0 of 12) |
| 3e-11 | 100 | -3.38 dB at fast, 2.625 V, -20 C (6 of 12) | 14.24 dB at slow, 2.375 V, 85 C (2 of 12) | 10.30 dB at slow, 2.375 V, 85 C (2 of 12) | 1.20 at fast, 2.625 V, -20 C (0 of 12) |
| 3e-11 | 150 | -3.46 dB at fast, 2.625 V, -20 C (6 of 12) | 14.89 dB at slow, 2.375 V, 85 C (2 of 12) | 11.07 dB at slow, 2.375 V, 85 C (2 of 12) | 1.21 at fast, 2.625 V, -20 C (0 of 12) |
| 3e-11 | 300 | -3.54 dB at fast, 2.625 V, -20 C (6 of 12) | 15.58 dB at slow, 2.375 V, 85 C (1 of 12) | 11.92 dB at slow, 2.375 V, 85 C (2 of 12) | 1.21 at fast, 2.625 V, -20 C (0 of 12) |
| 3e-11 | 1e+12 | -3.62 dB at fast, 2.625 V, -20 C (6 of 12) | 16.34 dB at slow, 2.375 V, 85 C (0 of 12) | 12.86 dB at slow, 2.375 V, 85 C (1 of 12) | 1.09 at slow, 2.375 V, 85 C (0 of 12) |
| 4e-11 | 100 | -4.00 dB at fast, 2.625 V, -20 C (6 of 12) | 13.93 dB at slow, 2.375 V, 85 C (2 of 12) | 10.20 dB at slow, 2.375 V, 85 C (4 of 12) | 1.27 at fast, 2.625 V, -20 C (0 of 12) |
| 4e-11 | 150 | -3.92 dB at fast, 2.625 V, -20 C (6 of 12) | 14.62 dB at slow, 2.375 V, 85 C (2 of 12) | 10.98 dB at slow, 2.375 V, 85 C (2 of 12) | 1.28 at fast, 2.625 V, -20 C (0 of 12) |
| 4e-11 | 300 | -3.81 dB at fast, 2.625 V, -20 C (6 of 12) | 15.36 dB at slow, 2.375 V, 85 C (2 of 12) | 11.84 dB at slow, 2.375 V, 85 C (2 of 12) | 1.27 at fast, 2.625 V, -20 C (0 of 12) |
| 4e-11 | 1e+12 | -3.64 dB at fast, 2.625 V, -20 C (8 of 12) | 16.17 dB at slow, 2.375 V, 85 C (0 of 12) | 12.75 dB at slow, 2.375 V, 85 C (1 of 12) | 1.09 at slow, 2.375 V, 85 C (0 of 12) |

## Beside the figures docs/failures.md quoted

| figure | docs/failures.md, 16, attempt 5 | this run |
|---|---|---|
| series line 30, 40 pH: Sdd22, worst | -3.62 and -3.64 dB | -3.62 and -3.64 dB |
| the same: Sdd21 at 140 GHz, slow hot | 16.34 and 16.17 dB | 16.34 and 16.17 dB |
| shunt resistor 100, 150, 300 ohm, no line and 15 pH: Sdd22, worst | -3.28 to -4.05 dB | -3.28 to -4.05 dB |
| the same: Sdd21 at 140 GHz, slow hot | 14.65 to 16.10 dB | 14.65 to 16.10 dB |

The run reproduces the quoted figures. Not quoted before: the band's least at slow hot
falls under 13 dB in every setting but the amplifier alone (12.99 dB with the 15 pH line
alone), and the resistors raise the chain's mu (they load the output).

The output search evaluates the same elements on the sign-off Touchstones (after `make
output-bound`): `python3 -m hogdband.output_search build/signoff/output_bound --network
"T:30p:60"` gives -3.62 dB, 16.34 dB and the band 12.87 dB, as the circuit;
`--network "pR:100"` gives -4.11 dB and 15.13 dB (the search's resistor follows the corner's
sheet resistance, +-10%, where the patch's is ideal).

## What it shows

Resistance at the output pins does not move the fast, cold collector's reflection, it only
adds a parallel load: the best, 100 ohm alone, takes Sdd22 at fast cold from -3.13 to
-4.05 dB while s21_140 at slow hot falls from 16.71 to 14.99 dB. A series line turns the
reflection but the points spread with it: the worst stays at -3.42 to -3.64 dB. Neither comes
near -7 dB; both cost gain at slow hot.
