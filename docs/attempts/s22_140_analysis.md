# s22_140, the analysis: the lossless bound, its least cost, and the output search

One of the four records that the locked row s22_140 names (out_of_reach): the output match
Sdd22 at 140 GHz, at most -7 dB at the 12 points (tt, slow and fast at 2.375 and 2.625 V,
-20 and 85 C), extracted. On this design it misses at the fast and cold points (fast at all
four points, tt at -20 C); the design point spends it for s21_140, the band and the noise
figure at slow, 2.375 V, 85 C (README, "Design point"). The three attempts that were built
and run are docs/attempts/s22_140_1.md (a network at the bound's centre), s22_140_2.md (a
series line and shunt resistors at the output pins) and s22_140_3.md (the gain stages'
loads at 2 kohm); this record is the analysis behind them (design review R18, R33).

## What the analysis asks

A network after the output pins is the one place where Sdd22 can be moved without moving
the amplifier's own stages. Two questions, each a design run on the sign-off run's
Touchstones (the sparam bench at the 12 points, extraction):

1. **The lossless bound and its least cost** (`make output-bound`, hogdband/output_bound.py;
   the cost in hogdband/output_search.py, which reuses its code). A lossless two-port after
   the amplifier maps every output reflection G by the same disk automorphism, so |G'| is
   the pseudo-hyperbolic distance from G to a centre a: the best any lossless network can
   do at once over the points is the smallest disk that holds them all. The power into a
   lossless network is all delivered, so the transducer gain changes by
   (1 - |G'|^2) / (1 - |G|^2) (the source side is the matched 100 ohm port, so G is the
   amplifier's own Sdd22 whatever its Sdd12). The least cost is that change at the point
   where Sdd21 at 140 GHz is least (slow, 2.375 V, 85 C), for the cheapest centre that
   brings every point within -7 dB. The bound is a one-frequency statement: it says
   nothing of the band (132 to 148 GHz), whose row s21_band has the least margin.

2. **The output search** (`make output-search`, hogdband/output_search.py). Every ladder of
   one to four elements between the amplifier's differential output and the 100 ohm load
   (series and shunt L, C, R and line sections of 40 to 90 ohm; the same in each half, the
   shunts to ground), each at drawable values (inductors and lines 5 or 10 to 150 pH, MIMs
   4 fF to 2 pF, resistors 5 ohm to 5 kohm), at the point's corner (lines and inductors at
   the corner's qline with the lines' metal loss, MIMs at Q 30 and the corner's MIM,
   resistors at the corner's sheet resistance, both read from the kit's corner library
   that the point's deck loads), cascaded in ABCD onto each point's differential mode
   (the amplifier's Sdd12 kept), over 132 to 148 GHz. A ladder's merit is its least
   margin over the three rows s22_140 (<= -7 dB), s21_140 (>= 16 dB) and s21_band
   (>= 13 dB, the least Sdd21 over 132 to 148 GHz) at all 12 points. Each ladder is
   evaluated on a fixed grid and refined by Nelder-Mead from its three best grid points;
   nothing is drawn at random. The cascade is tested against scikit-rf on a known ladder,
   and a lossless ladder against the bound's map (tests/test_output_search.py).

The search's cascade agrees with the circuit: attempt 1's network (a 45 pH line and 20 fF
to ground, the capacitor ideal), evaluated by `python3 -m hogdband.output_search
build/signoff/output_bound --network "T:45p:60,pC:20f" --ideal-c`, gives Sdd22 -7.56 dB,
Sdd21 at 140 GHz 15.69 dB and the band's least 11.07 dB at slow, 2.375 V, 85 C, where the
patched circuit run of `make s22-attempt-1` gives -7.51, 15.68 and 11.06 dB
(docs/attempts/s22_140_1.md).

## The figures (generated)

The block below is written by `make output-search` from its run; the text around it is
not, so a rerun on another design changes the figures here and nothing else.

<!-- output-search: begin (written by `make output-search`, hogdband/output_search.py; edit the generator, not this block) -->
From `make output-search` (hogdband/output_search.py) on build/signoff/output_bound (the sparam bench at the 12 points, extraction; commit 85a974f540bd with uncommitted changes).

The lossless bound on Sdd22 at 140 GHz over the 12 points: -7.37 dB (centre a = -0.3035-0.2517j, `make output-bound`).
The cheapest centre that brings every point within -7 dB, a = -0.2941-0.2346j, costs 0.646 dB of Sdd21 at 140 GHz at slow, 2.375 V, 85 C (the lossless gain ratio (1 - |G'|^2) / (1 - |G|^2); Sdd22 there -14.67 to -7.76 dB), against a margin of 0.711 dB on s21_140 there (16.71 dB); the band's margin there is 0.122 dB (13.12 dB), which a one-frequency bound does not hold.

| point | Sdd22 now | behind the cheapest centre | Sdd21 change at 140 GHz |
|---|---|---|---|
| fast, 2.375 V, -20 C | -3.17 dB | -7.12 dB | +1.921 dB |
| fast, 2.375 V, 85 C | -4.94 dB | -12.32 dB | +1.416 dB |
| fast, 2.625 V, -20 C | -3.13 dB | -7.00 dB | +1.927 dB |
| fast, 2.625 V, 85 C | -4.85 dB | -12.01 dB | +1.439 dB |
| slow, 2.375 V, -20 C | -8.27 dB | -7.74 dB | -0.100 dB |
| slow, 2.375 V, 85 C | -14.67 dB | -7.76 dB | -0.646 dB |
| slow, 2.625 V, -20 C | -8.12 dB | -7.81 dB | -0.060 dB |
| slow, 2.625 V, 85 C | -14.33 dB | -7.88 dB | -0.610 dB |
| tt, 2.375 V, -20 C | -5.10 dB | -9.72 dB | +1.118 dB |
| tt, 2.375 V, 85 C | -8.67 dB | -11.45 dB | +0.312 dB |
| tt, 2.625 V, -20 C | -5.02 dB | -9.74 dB | +1.155 dB |
| tt, 2.625 V, 85 C | -8.46 dB | -11.69 dB | +0.364 dB |

Ladders of one to 4 elements after the output pins: 1270 ladders, each on its grid (2548668 networks in all) and refined by Nelder-Mead from its three best grid points; lines and inductors at the corner's qline, MIMs at Q 30 and the corner's MIM, resistors at the corner's sheet resistance. No ladder meets all three rows at all 12 points. The best least margin is -0.58 dB (line 31.7 pH 40 ohm, series L 39.4 pH, line 20.7 pH 71 ohm, series C 21.2 fF): binding s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C; s22_140 -6.42 dB at fast, 2.625 V, -20 C; s21_140 15.93 dB at slow, 2.375 V, 85 C; s21_band 12.42 dB at slow, 2.375 V, 85 C.

| network (amplifier side first; each half, shunts to ground) | least margin | Sdd22 at 140 GHz, worst (limit -7 dB) | Sdd21 at 140 GHz, least (16 dB) | band's least Sdd21 (13 dB) | binding rows, where |
|---|---|---|---|---|---|
| none (the amplifier alone) | -3.87 dB | -3.13 dB (fast, 2.625 V, -20 C) | 16.71 dB (slow, 2.375 V, 85 C) | 13.12 dB (slow, 2.375 V, 85 C) | s22_140 at fast, 2.625 V, -20 C |
| 1. line 31.7 pH 40 ohm, series L 39.4 pH, line 20.7 pH 71 ohm, series C 21.2 fF | -0.58 dB | -6.42 dB (fast, 2.625 V, -20 C) | 15.93 dB (slow, 2.375 V, 85 C) | 12.42 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 2. line 32.3 pH 46 ohm, line 48.9 pH 90 ohm, series L 16.9 pH, series C 20.1 fF | -0.58 dB | -6.42 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.42 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 3. line 23.0 pH 40 ohm, line 65.6 pH 90 ohm, series C 21.5 fF | -0.59 dB | -6.41 dB (fast, 2.625 V, -20 C) | 15.91 dB (slow, 2.375 V, 85 C) | 12.41 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 4. line 22.0 pH 40 ohm, line 61.1 pH 81 ohm, shunt R 5000 ohm, series C 25.3 fF | -0.59 dB | -6.41 dB (fast, 2.625 V, -20 C) | 15.90 dB (slow, 2.375 V, 85 C) | 12.41 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 5. line 51.4 pH 48 ohm, series L 44.9 pH, series C 20.7 fF | -0.59 dB | -6.41 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.41 dB (slow, 2.375 V, 85 C) | s22_140 at fast, 2.625 V, -20 C and s21_band at slow, 2.375 V, 85 C |
| 6. series C 2000.0 fF, line 24.6 pH 42 ohm, line 66.3 pH 90 ohm, series C 21.6 fF | -0.59 dB | -6.42 dB (fast, 2.625 V, -20 C) | 15.87 dB (slow, 2.375 V, 85 C) | 12.41 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C |
| 7. line 51.1 pH 47 ohm, series L 36.1 pH, shunt R 5000 ohm, series C 24.8 fF | -0.60 dB | -6.40 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.40 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 8. series L 11.2 pH, line 35.6 pH 43 ohm, series L 62.3 pH, series C 18.7 fF | -0.60 dB | -6.40 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.40 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 9. shunt C 4.0 fF, line 58.9 pH 55 ohm, series L 25.2 pH, series C 23.1 fF | -0.60 dB | -6.40 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.40 dB (slow, 2.375 V, 85 C) | s22_140 at fast, 2.625 V, -20 C and s21_band at slow, 2.375 V, 85 C |
| 10. shunt C 10.4 fF, line 36.7 pH 90 ohm, line 42.5 pH 67 ohm, series C 25.3 fF | -0.61 dB | -6.39 dB (fast, 2.625 V, -20 C) | 15.92 dB (slow, 2.375 V, 85 C) | 12.39 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 11. line 19.0 pH 40 ohm, series C 138.6 fF, line 66.3 pH 71 ohm, series C 27.7 fF | -0.61 dB | -6.39 dB (fast, 2.625 V, -20 C) | 15.90 dB (slow, 2.375 V, 85 C) | 12.39 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |
| 12. line 25.3 pH 40 ohm, line 48.9 pH 88 ohm, line 16.1 pH 75 ohm, series C 23.5 fF | -0.61 dB | -6.39 dB (fast, 2.625 V, -20 C) | 15.89 dB (slow, 2.375 V, 85 C) | 12.39 dB (slow, 2.375 V, 85 C) | s21_band at slow, 2.375 V, 85 C and s22_140 at fast, 2.625 V, -20 C |

With the added lines and inductors at Q 25 at every point (the largest qline of the corners; the ten best ladders refined again): best least margin -0.34 dB (line 38.0 pH 40 ohm, series L 56.8 pH, line 10.2 pH 61 ohm, series C 17.9 fF; binding s21_band at slow, 2.375 V, 85 C).
<!-- output-search: end -->

## What it shows

- The bound is real but thin: a lossless network can bring all 12 points within -7 dB,
  and the cheapest such centre costs slow, 2.375 V, 85 C about as much gain at 140 GHz as
  s21_140 has there in margin. The network that realises it over the band does not keep
  the band: the band's least Sdd21 sits at slow, 2.375 V, 85 C, at both edges of the band
  (132 and 148 GHz read within 0.02 dB of each other in the run of `make output-bound`),
  with a margin of about a tenth of a dB, and every ladder that takes Sdd22 at fast cold
  towards -7 dB takes gain from the band's edges at slow hot.
- The best ladders balance the two: Sdd22 at fast, 2.625 V, -20 C against the band's least
  at slow, 2.375 V, 85 C, each about half a dB short (the table above: both rows bind at
  the optimum). The ladders within a few hundredths of a dB of the best share one shape: a
  low-impedance line (near the 40 ohm end) and a series inductance or a second line, then
  a small series MIM of about 20 fF.
- Lower line loss helps but does not close it: with the added lines and inductors at the
  fast corner's Q (25) at every point, the best least margin stays negative (the last line
  of the block).
- Resistance after the output pins buys little match for much gain (attempt 2: 100 ohm to
  ground took Sdd22 at fast cold from -3.13 to -4.05 dB and s21_140 at slow hot from 16.71
  to 14.99 dB); the best ladders carry no resistor, or one of 5 kohm, the end of the range,
  where it does nothing.
- What is not in the search: the common mode, stability (mu) and Sdd11 of a network, which
  a candidate that met the three rows would have to pass in the sign-off run; none did, so
  none was built.
