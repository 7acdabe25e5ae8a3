# Design failures

Each failure met while designing hogdband, with its cause and its fix (or why it stays
open). Figures are from the schematic unless a line says otherwise.

## 1. mu of every stage pinned at 1.071 (first sizing, tt)
- Seen: the first stage sizing read mu_dd = mu_cc = 1.071 from 1 to 60 GHz, whatever Lfb was.
- Cause: port shunts of 1.46 kohm. Behind the DC blocks, |S22| at low frequency is the
  shunt's reflection, 0.934, and mu <= 1/|S22| (design review 1).
- Fix: shunts of about 900 ohm (rppd 0.5 x 1.5 um). |Sdd11|, |Sdd22| are now at most 0.895
  over 1 to 300 GHz, and mu reads about 1.117 at tt.

## 2. "illegal subckt call" in every whole-amplifier deck
- Seen: ngspice stopped with "Cannot find subcircuit" at the strip instances.
- Cause: the stage level had a parameter named `lfb`, the same as the strip subcircuit
  `lfb`. ngspice put the parameter's value in place of the subcircuit's name.
- Fix: the parameter is now `l_fb`.

## 3. Gain at slow, 85 C: s21_140 and s21_band missed (s21_140 closed; s21_band: item 15)
- Seen: in the first cut, Sdd21 at 140 GHz was 11.0 dB at slow, 2.375 V, 85 C (limit 16).
  At tt it was 26.2 dB, and at fast, -20 C it was 40 dB. s21_band was 7.0 dB at slow, 85 C
  (limit 13).
- Cause: the slow HBT at 85 C. The model's wcs corner has cje +17%, cjc +13%, tf +11%,
  re +27%, rcx +21% and beta about 250. Of these, rcx alone moves the cascode's k at 140 GHz
  from 2.0 to 2.5. npn13G2 at Nx=2 gives fT 239 GHz and fmax 266 GHz there at 2 mA; at tt
  it gives 310 and 385 GHz. The bare gain-stage core keeps 14 dB of MAG at slow, 85 C, but
  the Q 15 lines of its matches take most of it: the collector shunt line alone costs about
  5.7 dB. A gain stage reaches at most about 5.3 dB there at 2 mA and 6.0 dB at 4 mA. The
  design review budgeted a loss of 2.5 to 3 dB a stage (finding 8); the real loss is about 5.
  (fT, fmax, the core's MAG and the per-element losses come from device and stage runs made
  while designing, in scratch folders; they are not benches of the project.)
- Attempts. Each is a whole-amplifier sparam run at slow, 2.375 V, 85 C.
  1. First cut: 2 mA a branch, Lfb 24 pH, networks tuned at tt for flat gain from 125 to
     155 GHz. Result: 10.6 dB.
  2. Lfb 30 pH, the largest value the stability rule then allowed. Result: 11.0 dB. The
     imbalance levers (failure 6) then cost 1.1 dB: 9.9 dB.
  3. A temperature law for the bias reference, iref = 1.4 mA x (T / 300.15 K)^2: 1.0, 1.4
     and 2.0 mA at -20, 27 and 85 C, so the branches run at 2.0, 2.8 and 4.0 mA. This cuts
     the cold, fast excess and feeds the hot, slow corner. With it: emitter resistors
     60 -> 20 ohm, so VCE(Q1) holds at 4 mA; the divider raised to 0.83 VCC; the gain
     stages and the input stage's input match retuned. Result: 16.02 dB with Lfb 30 pH.
     The Lfb sweep of this design puts the loop-sensitivity run (design review 10) at
     mu_cc 0.97 for 30 pH, so Lfb went to 28 pH: 15.9 dB. Other exponents of the law (1.5
     to 2.6) and less current gave no more; 2 is about the best.
- Status (first cut): open, on signoff/pending with its worst figure (15.9 dB at one
  point). Closed on the re-sized core: 16.09 dB at slow, 2.375 V, 85 C on the extracted
  core (items 15 to 18 give the re-sizing). Power at tt went from 33 to about 47 mW,
  within the 50 mW limit but above the architecture's 35 mW budget. The law is now the interface's requirement on iref; every bench uses it.
  Another 0.1 dB is small against the matching loss. The lever left is the matches
  themselves, whose line Q is stated at 15.

## 4. Output match at fast, -20 C (open: item 16)
- Seen: Sdd22 at 140 GHz is -2.7 dB at fast, 2.625 V, -20 C (limit -7). The first cut gave
  -3.0 dB, and the imbalance levers -4.9 dB.
- Cause: the output stage's high-pass L-match uses an 8 fF DC block and a 59 pH shunt line.
  The fast, cold HBT has less output capacitance and more gain (the stage's k falls), so
  the collector impedance moves. Holding Sdd22 at -7.5 dB at fast, -20 C cost 3 dB of gain
  at slow, 85 C (failure 3): the two rows trade directly.
- Status: still open on the re-sized core (item 16).

## 5. Noise figure at slow, 85 C (open: item 17)
- Seen: NF at 140 GHz is 10.35 dB at slow, 2.375 V, 85 C (limit 10). The first cut gave
  10.9 dB. At tt it is under the 8 dB stretch row (README).
- Cause: the input stage's gain falls with the slow, hot HBT (failure 3), so the second
  stage's noise counts more. The device's own noise also rises, with beta about 250.
- Status: still open on the re-sized core (item 17).

## 6. Gain imbalance under mismatch (open: item 18)
- Seen (first cut): 30 seeded mismatch samples at tt gave |dB S31 - dB S42| from 0.07 to
  2.82 dB, sigma 0.69 dB, with 11 samples over 1 dB.
- Cause: each HBT draws its area with 10% sigma. The CE device's current follows its area
  through the 2 kohm feed from a common vb (8.75% for 10%), and the gain follows the
  current. The CB devices move the matches through their capacitance. This is the hand
  estimate of design review 9: sigma about 0.8 dB, about 7 of 30 over.
- Fix, in part: an emitter resistor per CE device, bypassed by 0.96 pF, with twice that on
  Qref. The gain-stage devices and the input stage's CB devices are split into two Nx=1
  instances. With 60 ohm it reached sigma 0.30 dB, worst 1.15 dB, 1 of 30 over.
- Status: open. The gain fix of failure 3 took the emitter resistors down to 20 ohm and
  retuned the gain stages, and the imbalance grew again (the sign-off run's figures are
  on signoff/pending). The split devices and the per-device run stay; docs/review.md
  has the sensitivities. This row and s21_140 now pull the gain stages' tuning opposite
  ways. On the re-sized core: item 18.

## 7. Power bench: parameters not visible in .control
- Seen: `let pdc = vdd * ...` failed with "RHS invalid".
- Cause: a `.param` is not a vector in ngspice's control language.
- Fix: the bench measures the supply voltage and the reference current in the transient
  (`meas ... avg v(src)`, `@iref[current]`) and computes from those.

## 8. Sweep files named with a variable before ".txt"
- Seen: `wrdata sweep_lfb_$lpf.txt` failed with "lpf.txt: no such variable".
- Cause: ngspice read the variable's name as `lpf.txt`.
- Fix: the sweep files carry no extension (`sweep_lfb_$lpf`).

## 9. Design sweeps read "140 GHz" at 141.25 GHz
- Seen while rereading the change: the Lfb and supply sweeps ran only a log sweep (40 points
  a decade from 1 GHz), which has no point at 140 GHz. The post step took the nearest
  point, 141.25 GHz, for k, MSG and Sdd21 "at 140 GHz".
- Fix: each sweep value also runs a one-point .sp at 140 GHz, and the post step requires
  that point (as the benches' figures do). The least-mu figures did not change; k and MSG
  in docs/review.md are from the rerun.

## 10. Common-mode gain above the differential gain in the re-sized core
- Seen: the first run of the re-sized core (one Nx=2 device a position, one network
  between cores) gave Scc21 25.4 dB against Sdd21 25.0 dB at 140 GHz (tt, 2.375 V, 85 C),
  the chain's mu_cc 1.031 at fast, 2.625 V, -20 C, and per-device area sensitivities of
  the imbalance several times the first cut's (`make area-sens`: up to 0.89 dB per 10%).
- Cause: the two collector shunt lines of a stage meet at vloc, whose AC ground is C1
  and its return. For the differential signal vloc is a virtual ground; for the common
  mode both halves' currents add there, each line sees twice the return's inductance,
  the common-mode resonance moves down onto 140 GHz, and nothing damps it. S31 and S32
  were then the sum and difference of two large, nearly equal vectors.
- Fix: Rcm, about 20 ohm of rsil in series with C1 (lna_input, lna_gain). It carries only
  the common-mode current. Scc21 fell to about 0 dB, the chain's mu_cc_hf to 1.26 at fast
  cold; Sdd21 did not move. 37 ohm took the chain's mu_cc at fast cold down to 1.028, so
  20 ohm stays.

## 11. Output match at fast, -20 C in the re-sized core
- Seen: Sdd22 -2.8 dB at fast, 2.625 V, -20 C (limit -7), -10 dB at slow, 85 C.
- Cause: not the CB loop: with the strip at 0 pH it was still -2.9 dB. The fast, cold
  cascode's collector has a much higher parallel resistance than the slow, hot one, and
  the high-pass L-match (shunt line, series MIM) is set for one of them.
- Fix, in part: collector load resistors of about 4 kohm across each gain-stage shunt
  line (lna_gain, so both gain stages, review R11), which bound the collector's parallel
  resistance, and the output network retuned (the attempts of item 16).

## 12. The strap between the 300 fF units resonated in the band
- Seen: on the extracted core, with the strap between the two 300 fF units stated from
  the drawing (about 4 pH a half instead of the first cut's 10 pH), the differential mu of
  each stage alone fell to 0.67 (gain stage) and 0.66 (input stage) at fast, -20 C.
- Cause: for the differential signal the divider tap vcb is a virtual ground, so each
  unit had its strap, an inductance to that ground, in parallel: 300 fF with 4 pH is a
  parallel resonance at 145 GHz, a high impedance at each CB base exactly where the loop
  acts. With 10 pH it sat at 92 GHz, below the band, which is why the first cut held.
- Fix: no strap. Each unit is fed from vcb through its own 400 ohm of rppd inside
  lna_cbdiv (under 10 mV of DC drop), so at RF each unit stands alone. The stage benches
  went back to mu_dd_hf 1.107 and 1.104 at fast cold on the schematic.

## 13. A 12-port deck for the loop-sensitivity run did not finish
- Seen: the first form of the run of design review 10 (the chain and both stages alone
  side by side, 12 ports, every stated drawn inductance 50% up) had not finished its
  operating point after 30 minutes.
- Fix: the stage levels take kret, which scales every stated drawn inductance, and the
  sparam and stage benches pass it; `make returns-up` runs them with `--at kret=1.5`.

## 14. Drawing and bench traps met on the layout
- The replica branch of the bias row (core.toml) first had its collector on the supply:
  VCE 2.4 to 2.6 V, above vce_max, and the avalanche current came out of the base
  (ic_ratio 1.2 to 3.6). It now has a CB device with its base at 0.83 VCC, as in a stage.
- ngspice 45 starts a transient from a source's `dc` value: a source written
  `dc V pwl(...)` starts at V, so there is no ramp. Ramp sources are pwl only.
- The divider's tap sags more than its first comment said: about 17 mV at 27 C and 70
  to 80 mV at slow, 85 C (the comment now says so; core.toml's row bounds it).
- Stacked resistors need room for the DRC: rsil bodies 1.37 um apart (EXTB.b), rppd
  bodies 1.53 um (pSD.b, EXTB.b). The PCell's small MIM draws its top plate larger than
  w - 1.06 um at 2.29 um, which failed TM1.a until the TopMetal1 feed covered the plate.
- The input stage's differential mu fell from 1.095 (schematic) to 1.025 on its first
  extraction, at fast: about 0.3 fF from the input to the output pieces and 0.64 fF from
  c to x. Q2's collector riser was moved off the emitter riser and 5 um kept between the
  output pieces and the input MIM: 1.070.
- `signoff sim` on kind models simulates whatever the extraction gives: a trial drawing
  with the collector load resistor 35% shorter shorted Q2's emitter to its collector, and
  the run went on. Only core.toml's lvs judges the drawing; `make check` runs both, and
  every design run on the extracted core here was made with core.toml's lvs passing.

## The re-sized core: rows still missed, with their attempts

Each attempt is a sign-off or design run at the 12 points (or the 30 samples), on the
schematic or the extracted core as said. The three tuning passes were searches over the
network sizes (lines, series MIMs, the input block) with every row in the cost, made in
scratch copies of the project; their end points went into the cells, and the figures
below are from `signoff sim` or `signoff run` on those cells.

## 15. Band at slow, 85 C (s21_band, closed)
- Seen: least Sdd21 from 132 to 148 GHz 12.06 dB at slow, 2.375 V, 85 C, extracted
  (limit 13).
- Cause: at slow, 85 C the cores keep little gain (core MAG 11.7 dB in the gain stage,
  12.5 dB in the input stage at 140 GHz: `make core-mag`), and the three networks are
  centred so that 140 GHz holds 16 dB there: the band's upper edge falls first.
- Attempts:
  1. Re-sized core as the feasibility run of the review had it (one network between
     cores, Lfb 10 pH), schematic: 13.38 dB, but Sdd22 -2.76 dB at fast cold (item 11).
  2. Rcm, the 4 kohm collector loads and the networks searched on the schematic: 11.9 to
     12.5 dB with Sdd22 -5.8 to -7.7 dB at fast cold.
  3. The networks searched again on the extracted core (the wiring capacitance moves
     every centre down by about 5%): 12.06 dB, with s21_140 at 16.09 dB.
- Status: closed on the drawn-true core at this issue's design point (13.12 dB at slow,
  2.375 V, 85 C; README, "Design point"). The landed drawing gave 12.06 dB; the drawn-true
  core 12.76 dB. What gained it, each on the extraction at slow hot: the CB bases' divider
  from 0.84 to 0.88 VCC (design review R27; +0.15 dB), 0.40 fF less on the gain cores'
  collector node and 0.25 fF less on the input core's with the collector lines retuned
  (R17, R23; +0.13 dB), the input network with a 180 fF block and a 72 pH 70 ohm line
  (+0.16 dB); then the mirror centred over the corners (item 27; -0.06 dB) and the collector
  lines re-centred for the noise figure (-0.02 dB). Figures from the design runs m1 and m2
  and the helpers' runs named in docs/review.md.

## 16. Output match at fast, -20 C (s22_140, open)
- Seen: Sdd22 -3.62 dB at fast, 2.625 V, -20 C, extracted (limit -7); -5.6 to -5.8 dB at
  fast, 85 C and at tt, -20 C.
- Cause: the same output network must match the fast, cold collector and keep 16 dB at
  slow, 85 C. Moving its centre down (a longer shunt line) brings Sdd22 at fast cold to
  -6 dB and costs about 0.5 dB of gain and 2 dB of band at slow, 85 C (search on the
  extracted core: a 56 pH shunt line with a 2.3 um series MIM gave -5.95 dB and 15.5 dB).
- Attempts:
  1. Re-sized core, first sizing, schematic: -2.76 dB.
  2. 4 kohm collector loads across the shunt lines and the networks searched on the
     schematic: -7.7 dB on the schematic, with the slow, hot gain at 16.1 dB and the band
     at 11.9 dB. A 2 kohm load gained 0.5 dB of Sdd22 for 0.8 dB of slow, hot gain.
  3. Searched on the extracted core with s21_140 held: -3.62 dB.
- Status: open, on signoff/pending. -3.62 dB on the landed drawing; -3.40 dB on the
  drawn-true core; -3.13 dB at this issue's design point (fast, 2.625 V, -20 C; 6 of 12
  points outside: fast at all four, tt at -20 C).
- Attempts on this design (design point of this issue; scratch copies of the stage and top
  levels, the extracted core, the 12 points of the sparam bench):
  4. A network after stage 3 for the bound's centre (`make output-bound`: a = -0.30 - 0.25j,
     a 24 + 14j ohm load a half for stage 3): 20 fF to ground at each output pin and a 45 pH
     line (qline) from stage 3's output. Sdd22 -7.51 dB worst of the 12 points: met. But
     s21_140 falls to 15.68 dB and the band to 11.06 dB at slow, 2.375 V, 85 C (two rows
     lost for one), chain mu 1.071. 24 and 28 fF, 40 and 50 pH: -5.56 to -6.89 dB, 14.65 to
     15.88 dB.
  5. A series line alone after stage 3 (30, 40 pH): -3.62 and -3.64 dB, slow, hot gain 16.34
     and 16.17 dB; a shunt resistor at each output pin (100, 150, 300 ohm, with no line
     and with 15 pH): -3.28 to -4.05 dB for 14.65 to 16.10 dB. Resistance at the port does
     not move the fast, cold collector's reflection; it only loses gain.
  6. The gain stages' collector loads at 2 kohm (from 4 kohm; cell and drawing), their
     collector lines swept 50.5 to 53.5 pH: best -5.09 dB at 53.5 pH, with s21_140 16.11 dB
     and the band 11.43 dB at slow hot (at 52.5 pH: -4.31 dB, 16.05 and 12.06 dB).
- Records (the lock names them for s22_140's out_of_reach; issue 22, design review R33):
  docs/attempts/s22_140_1.md (attempt 4 above), s22_140_2.md (attempt 5), s22_140_3.md
  (attempt 6), each with its patch (docs/attempts/s22_140_N.patch) and rerun on a clone of
  the repository by `make s22-attempt-N` (the three reproduce the figures above), and
  docs/attempts/s22_140_analysis.md: the lossless bound, its least cost at slow, 2.375 V,
  85 C (0.646 dB at 140 GHz) and the output search (`make output-search`: ladders of one
  to four elements after the output pins, none meeting s22_140, s21_140 and s21_band at
  once; the best least margin is in the record).
- Why it does not reach: the bound of any lossless network after stage 3 over the 12
  points is -7.37 dB on this design (`make output-bound`, docs/review.md): the best
  network can only just meet -7 dB, and it does so by moving slow, 85 C from -14.66 to
  -7.37 dB, a mismatch of about 0.7 dB there, plus its line's loss, where the band has
  0.12 dB and s21_140 0.71 dB. The spread of the output reflection over the corners comes
  from stage 3's collector (its capacitance moves the network's centre: the fast, cold
  peak lies at 150 GHz; design review R30), and stage 3 is the gain stages' one cell. The
  design point keeps s21_140, the band and NF (README, "Design point"); this row carries
  the trade.

## 17. Noise figure at slow, 85 C (nf_140, closed)
- Seen: 10.49 dB at slow, 2.375 V, 85 C, extracted (limit 10).
- Cause: the input line (73 pH at qline 15 there) loses about 0.8 dB of NF by itself (the
  same run with a lossless input line gave 9.36 dB on the schematic); the input stage's
  gain at slow, 85 C is small, so the second stage counts.
- Attempts:
  1. Re-sized core, schematic: 10.30 dB.
  2. A 300 fF input block and a short line (36 to 48 pH), schematic: 9.84 to 9.94 dB, but
     Sdd11 -4.6 to -5.9 dB: the series line alone does not transform the base's real part.
  3. On the extracted core, a 60 fF block with a 73 pH line: 10.49 dB (Sdd11 -7.99 dB at
     fast cold); a 3 pH strip in the input stage's loop: 10.44 dB with its stage mu at
     1.055.
- Status: closed at this issue's design point: 9.96 dB at slow, 2.375 V, 85 C (landed
  drawing 10.49 dB, drawn-true core 10.27 dB). What moved it there: the input network (a
  180 fF block, so a 72 pH line at 70 ohm; -0.16 dB), the divider at 0.88 VCC (-0.08 dB),
  the lighter collector node (-0.02 dB), the mirror's 3% less current (-0.01 dB), and the
  input stage's collector line at 51.3 pH, which puts its own gain nearer 140 GHz at slow,
  85 C (-0.04 dB). A shunt element at the input (a capacitance at the port, at m or
  at the base; a shunt line at the port) only moved along the trade between NF and Sdd11
  or lost on both; a shunt line at the port also took |Sdd11| at 1 GHz to 0.98, against
  finding 1's 0.93. With ideal lossless networks at the base the chain's least NF there is
  about 9.27 dB: the lines' loss at qline 15 costs about 0.5 dB of it, the port shunt
  0.13 dB.

## 18. Gain imbalance under mismatch (imbalance: met at the locked samples since the standby issue; see the end)
- Seen: 1.19 dB at sample 4 of the 30 seeded samples at tt, extracted; 1 of 30 over 1 dB;
  sigma 0.29 dB (the plan's target 0.35).
- Cause: each Nx=2 device draws its own area; the CB devices' capacitance moves the
  networks (0.27 dB per 10% for stage 1's CB device, `make area-sens`), the CE devices'
  current moves the gain.
- Attempts:
  1. Re-sized core, one device a position, schematic: sigma 0.70, worst 2.46 dB, 8 over.
  2. Rcm, the collector loads and the schematic search: sigma 0.545, worst 1.91 dB. 40 ohm
     emitter resistors on top: sigma 0.535, worst 1.95 dB, 1.5 dB less gain at slow, hot
     (not kept).
  3. Extracted core with the networks tuned on it (140 GHz nearer each network's peak,
     where the gain is least sensitive to a shift): sigma 0.29, worst 1.19 dB, 1 over.
- Status: open, on signoff/pending. Landed drawing 1.19 dB; drawn-true core 1.55 dB
  (sample 8), 3 of 30 over, signed RMS 0.58 dB; this issue's design point 1.43 dB (sample
  8), 3 over, signed RMS 0.57 dB (design review R29: the RMS of the signed difference, not
  the spread of its absolute values that the sign-off tool prints as sigma).
- Sensitivity (`make area-sens`, docs/review.md "Imbalance sensitivity"): on the drawn-true
  core stage 1 carries 60% of the variance (its CB device Q2 alone 36%), stage 2 26%,
  stage 3 14%; the linear estimate from HBT area alone, 0.56 dB, matches the sampled
  0.58 dB. With the gain stages perfectly matched the floor is about 0.44 dB, over finding
  9's 0.35 dB target. Stage 1's input device is one two-emitter npn13G2 by the
  specification, so its CB device, on the same cascode node, cannot be split either.
- Attempts on this design (the design point's extracted netlist edited for the estimate,
  each half's devices re-drawn in the netlist; every sample of the 30 rerun):
  4. The gain stages split into two half cascodes a half (Q1a, Q1b and Q2a, Q2b npn13G2
     Nx=1, each Q1 with its own 40 ohm emitter resistor and half bypass, each pair on its
     own cascode node; each sub-half's links twice the half's): signed RMS 0.519 dB, worst
     1.20 dB, 2 over; s21_140 16.42 dB and the band 12.40 dB at slow hot (the band lost:
     two Nx=1 devices make a weaker core, the gain stage's MAG at slow hot 0.18 dB less).
  5. The same with each sub-half's links at the half's value: RMS 0.521 dB, worst 1.21 dB,
     2 over; 16.58 and 12.49 dB at slow hot.
  6. The strip out of the gain stages (farther from k = 1): RMS 0.560 dB, worst 1.40 dB, 3
     over; 15.65 and 12.24 dB at slow hot. Being near k = 1 costs the imbalance about
     0.01 dB of RMS; the strip is no lever.
  On the drawn-true core before this issue's changes: a collector load in stage 1 to lower
  its network's loaded Q (4 and 2 kohm, ideal, on the stage level): RMS 0.577 and
  0.574 dB, slow, hot gain 15.87 and 15.38 dB; the split with the gain stages' lines
  retuned (49 to 53.5 pH): RMS 0.519 to 0.556 dB, 2 or 3 over, the band 9.8 to 11.5 dB.
- Why it does not reach: 30 samples all under 1 dB need a signed RMS of about 0.4 dB or
  less; splitting the gain stages reaches 0.52 dB at the cost of the band, and stage 1,
  which cannot be split, alone sets about 0.44 dB.
- The standby issue (en pin, item 33 below): the row is met at the locked 30 samples,
  worst 0.87 dB, signed RMS 0.47 dB, none over; its pending row was removed because the
  sign-off tool refuses a pending row under which nothing fails. No HBT and no network
  changed: the six enable switches draw their own mismatch numbers (the kit's hv nmos
  mismatch model) and the HBTs then draw other numbers from the same seeds. At 120 samples
  (`signoff sim ... imbalance --samples 120`, a design run) the design with the switches
  reads worst 1.39 dB, 4 of 120 over 1 dB, signed RMS 0.49 dB; the design before them
  (commit cf31295, same command) worst 1.44 dB, 12 of 120 over, RMS 0.54 dB. The tail
  over 1 dB is still there: the analysis above stands.

## 19. The model's power sweep stopped short of compression at slow, 85 C (model bench)
- Seen: the model bench failed at slow, 2.375 V, 85 C: "the sweep compresses by 0.85 dB
  at most". Its levels (up to -4 dBm into the gain stage) had been chosen at tt and fast.
- Cause: the bias law gives 4.0 mA a half at 85 C, against 2.8 mA at 27 C, so the stages
  compress later there.
- Fix: levels up to +5 dBm into the input stage and +2 dBm into the gain stage; every
  corner now passes 1 dB of compression (slow: 6.2 and 4.2 dB at the top levels). The
  fit still refuses a sweep that does not reach 1 dB, so a short sweep fails the bench
  rather than being extrapolated.

## The drawn core made true (design review R15 to R23)

## 20. The first redraw's CB base loop was over the input core's rule
- Seen: with each 300 fF unit moved into the core beside its CB base, the first drawing's
  loop (stub, stack and the unit's top plate) came out at 3.78 pH by the inductance model;
  the input core's k dd at 132 GHz at tt with that loop alone and no strip was 0.84, so
  no strip could be put in and the paper's rule was broken by the drawing itself.
- Cause: a narrow Metal1 stub (0.6 um) and the unit placed past the base's riser.
- Fix: the stub widened to the unit's width (1.98 um) and the unit set against the
  base's riser: loop 2.14 pH (stack 1.56 pH, TopMetal1 0.11 pH, plus the cut's
  return), under the input core's rule (docs/runs.md, "Core k against the loop").

## 21. The cascode strap was one ideal net in the extraction
- Seen: Q1's collector and Q2's emitter were joined by drawn metal (Metal1 to Metal2 and
  a 6 um Metal2 strap), which capacitance-only extraction makes one node: the link's
  inductance was neither in the netlist nor stated (design review R16).
- Fix: the cut x - xe, two labelled pieces with the strap's link between them, 2.14 pH
  computed from the drawing and put back by the stage levels (cells/cuts.spice). It moved
  the rules: k = 1 at 132 GHz at tt now lies at 11.41 pH (cc) in the gain core, against
  10.41 pH without it, so the strip went from 8.2 to 9.2 pH; the input core's k with its
  drawn loop alone rose from 1.0015 to 1.095.

## 22. Grover's mean-distance form read short, wide stacks 26% low
- Seen: the first via-stack inductance (Grover's form with the geometric mean distance of
  the rectangle) gave short stacks, about as long as they are wide, some 26% less than the
  Hoer-Love partial inductance of the same bar.
- Cause: the GMD form is an asymptote for a bar long against its cross-section.
- Fix: hogdband/inductance.py uses Hoer and Love's exact partial self-inductance of a
  rectangular bar, with Rosa's formula kept for long bars (tests/test_inductance.py
  compares the two where both hold).

## 23. The feed fault's drawing did not build on the new floorplan
- Seen: `signoff run` of the fault gain_feed_20k (lna_gain's 2 kohm feeds drawn at 20
  kohm) failed in the layout step: the ten times longer rppd body ran through C1's
  ground-plane band and over xrso's ground piece.
- Cause: the new floorplan put the feed resistor's column under C1 and beside the ground
  spine.
- Fix: a column kept clear for the feed resistor (XR = Q - 4.63 um), with xrso's ground
  taken over it on Metal2; the fault's drawing builds and LVS judges it. The design was
  not changed for the fault: the column costs nothing at 2 kohm.

## 24. The units' impedance deck held its supply at 2.5 V
- Seen: core_units.sp (each 300 fF unit's impedance at 140 GHz, the row moved from
  lna_cbdiv to the cores) wrote its supply as the number 2.5.
- Cause: the deck was written from the typical bench; at 2.375 and 2.625 V the row would
  have judged the 2.5 V circuit.
- Fix: the supply at the corner's {vdd}.

## 25. The ground plane left xrso's ground end floating
- Seen: LVS of lna_gain on the first drawing with the Metal1 ground plane: the output
  shunt xrso's ground end on no net.
- Cause: that end lies inside the collector's keepout, where no plane is drawn (design
  review R23), and the plane keeps only pieces that reach the rail.
- Fix: xrso's ground end drawn to the ground spine directly (Metal1, Metal2 over the feed
  resistor's column, Metal1); Cell.ground_plane refuses a link's footprint that is off
  the plane.

## 26. The units' impedance deck found its operating point only by the transient fallback
- Seen: `signoff run signoff/core.toml` passed the units' rows with the note that the
  core_units bench's operating point converged only by ngspice's transient fallback.
- Cause: each unit's top plate was driven by a current source of dc 0 and joined to
  nothing else at DC: a floating node, which gmin stepping could not settle.
- Fix: a 1 Gohm DC path from each top plate to ground (|Z| of a few ohms moves by less
  than 1e-8); the operating point converges directly, and the rows read as before
  (3.79 ohm at tt).

## The design point of the drawn-true core (design review R27 to R31)

## 27. The mirror ran 5.7% high at fast once the CB bases were raised
- Seen: with the divider at 0.88 VCC (design review R27) core.toml's replica branch read
  1.057 x 2 iref at fast (limit 1.05); 0.990 at slow, 1.022 at tt.
- Cause: Q1 now runs 0.1 V further from saturation (VCE 1.0 to 1.3 V) while Qref sits at
  its VBE: the stages' devices carry about 1% more Early-effect current than the mirror
  implies, on a ratio that already read 1.048 at fast.
- Fix: Qref's two emitter units from l 5.33 to 5.0 um (about 19 ohm each, 2 mV less on its
  emitter): 0.969, 1.000 and 1.035 at slow, tt and fast; the slow, hot band lost 0.06 dB.
  A larger mirror base resistor (4.9 kohm) centred it with no loss at slow hot, but the
  specification names 4 kohm at the mirror, so it was not kept.

## 28. The model fault passed on the new design point
- Seen: the fault gain_feed_20k (lna_gain's feeds written and drawn as 20 kohm) read
  model_gain 13.06 dB at slow, 2.375 V, 85 C on this design (model bench on a copy): over
  the 13 dB floor, so the sign-off's fault check would fail. Feeds at 200 kohm turn the
  gain stages off, and the model bench then stops ("the sweep compresses by 0.00 dB"):
  a crash, no catch.
- Cause: the design's gain at slow, 85 C rose by 0.31 dB; the fault was caught by 0.04 dB
  on the drawn-true core.
- Fix: the fault re-aimed at a slip of the same kind, a resistor of lna_gain written and
  drawn ten times off: the 4 kohm collector loads as 400 ohm (gain_load_tenth): 11.87 dB at
  slow, 85 C. No design change.

## 29. Two fault patches no longer applied
- Seen: lfb_ten_times.patch and top_strip_out.patch failed `patch --dry-run` after the
  divider sweep's parameter dvcb was added to the stage levels' and the top level's lines.
- Cause: each patch's context is the line it changes.
- Fix: both rebased onto the new lines (the same slips); every patch is tried on a clean
  copy before a sign-off run.

## 30. The kick fault took most of CI
- Seen: CI on a clean clone took 43 min 45 s; the kick fault (the strip ten times too
  large, on ring_dd) took 130 to 600 s a point, oscillating from about 5 ns.
- Cause: an oscillation at 140 GHz holds ngspice at its 0.5 ps steps for the whole 28 ns.
- Fix: the kick bench stops the transient once an output passes 0.1 V (a passing run's
  largest output is under 3 mV) and prints the swing reached over that bound as the
  circuit's ring figure; the oscillating run at fast, 2.625 V, -20 C ends at 5.3 ns in
  15 s. Passing runs give the same figures at the 12 points.

## The standby mode (issue 13, design review R26)

## 31. The same fault patches stopped applying again
- Seen: lfb_ten_times.patch and top_strip_out.patch failed `patch --dry-run` once en was
  added to the stage levels' and the top level's subcircuit lines (as in 29).
- Cause: each patch's context is the line that the new port changed.
- Fix: both rebased (the same slips); the patches on layout/draw.py re-diffed to drop their
  offsets. Every patch tried on a clean copy before the sign-off run.

## 32. Two fault builds drew the layout at once and one failed
- Seen: in `signoff run --only faults`, the mode fault's build (`make layout`) stopped in
  the kit's PCell library: FileNotFoundError for /tmp/via_stack_code_pre.py. The fault
  check failed as a build that could not run.
- Cause: the kit's sg13g2_pycell_lib writes each preprocessed PCell module to a fixed name
  in the temporary folder and deletes it after loading; the two fault builds with `build =
  "make layout"` (gain_load_tenth and gain_block_ten_times) ran side by side and removed
  each other's files.
- Fix: layout/draw.py sets a temporary folder of its own (tempfile.mkdtemp) before it
  imports the kit's library, and removes it on exit. Two `make layout` at once then both
  draw (run: two at once, both wrote the GDS; DRC and LVS clean).

## 33. The imbalance row passed with no change to the HBTs
- Seen: the sign-off run after the enable switches were added printed the imbalance row
  met (0.87 dB worst of 30, from 1.42 dB) and failed its pending row as having nothing
  under it.
- Cause: the seeded samples' draws: the switches (sg13_hv_nmos, with the kit's mismatch
  model) draw numbers of their own, so each HBT's area draw is another number than before.
  Not a design change.
- Done: the pending row removed (the tool refuses it), the 120-sample design runs of both
  designs recorded in 18 above and in docs/review.md (R29): the tail over 1 dB remains
  (4 of 120 with the switches).

## 34. The standby bench's vcb searches read no vector
- Seen: the first standby run at tt printed "s.vcb: no such variable" and no wake-up of
  the three vcb; the rows were not measured.
- Cause: in an ngspice control loop `$s.vcb` is read as a variable named s.vcb.
- Fix: the loop variable is written `{$s}` (v(xdut.xs{$s}.vcb)), and every figure name the
  loop prints is free of dots (wake_ns_vcb1 ...).

## 35. xschem netlisted the symbol's pins in its own order
- Seen: netlisting xschem/hogdband_tb.sch printed "unmatched open quote in list" and took
  the pin order from the symbol rather than checking it against the delivered netlist's
  .subckt line.
- Cause: xschem 3.4.7 reads each line of an included netlist as a Tcl list to find the
  subcircuit's ports; three comment lines in cells/stage_gain.spice and
  cells/hogdband.spice quoted a title with double quotes.
- Fix: those comments quote with single quotes; tests/test_symbol.py fails on any error
  that xschem prints, so a quote of that kind comes back as a failing test.

## 36. A fault patch that git could not apply
- Seen: `git apply --check tests/faults/gain_load_tenth.patch` refused it ("patch with
  only garbage at line 9"); `patch -p1 --dry-run` applied it, and the sign-off runs'
  fault check applied it too (the fault was caught in every sign-off run).
- Cause: a blank line between the patch's index line and its --- line.
- Fix: the blank line removed; both git apply and patch apply it on a clean copy.

## A standby that overstresses nothing (issue 22, design review R32, R39, R40)

## 37. Standby overstressed Q1
- Seen: the review's standby bench with `.option warn=1`: with en low VCE(Q1) 2.01 V (fast,
  -20 C) and 1.93 V (slow, 85 C), against the kit's vce_max of 1.6 V; en low with iref on
  ran 2.2 mA (design review R32).
- Cause: en opened only the divider's lower leg, so the CB bases went to VCC through the
  top leg and each cascode node followed them; nothing turned the mirror off.
- Fix: lna_bias takes en: its switch xs1 hands the cores' bias line to a trickle diode
  (under 1 uA) while en is low, iref then runs in Qref alone; lna_cbdiv switches both legs
  (an hv pmos in the top leg, in the ratio) and parks the bases at 0.745 VCC on 2 Mohm of
  rhigh, with a mid switch that holds them there while the bias comes up or goes down.
  The trickle keeps each cascode node defined, where leakage alone would leave Q2's VBE
  at 0.13 to 0.42 V (R39). The standby bench prints the largest VCE of every HBT in each
  state and edge, and ngspice's SOA warnings; rows at the 12 points.

## 38. Opening both legs at once when en fell left the bases high
- Seen: the new standby bench on the schematic at fast, 2.625 V, 85 C (build/sb12 of this
  change): VCE(Q1) 1.632 V 30 ns after en and iref fell together, 1.591 V 40 ns after en
  fell with iref on; ngspice printed five SOA warnings.
- Cause: with both legs open at once the bases were left at the working tap (2.28 V) on
  the park's 0.26 us time constant while Q1's current fell.
- Fix: the dividers' gates follow reqd, en's fall held back 37 to 88 ns (lna_bias alone,
  ff -20 C to ss 85 C), while the mid switch closes at once: the bases reach 0.745 VCC
  through the divider in under 1 ns, then both legs open. Largest VCE there 1.537 V.

## 39. The work detector was too slow when iref fell with en high
- Seen: after 38, the same point: 1.573 V 1.9 ns after iref fell with en high.
- Cause: the detector (12 um, against a 50 kohm pull-up) let wn rise 2.6 ns to over
  10 ns after the line fell (lna_bias alone with six Q1 loads, five corners), so the mid
  switch closed after Q1's current had gone.
- Fix: the detector at 6 um (0.95 to 1.75 ns; wn still 0.18 to 0.55 V while working), its
  NOR fed from relbi (the first gate after req) and the en input's first inverter twice
  as strong. Largest VCE at the 12 points 1.571 V (Q2 of stage 1 at turn-on, slow,
  2.625 V, -20 C), 0 SOA warnings (schematic).

## 40. The standby bench's timestamps did not increase
- Seen: the post step refused standby_states.txt: "time 2.9e-05 does not increase".
- Cause: ngspice writes wrdata with numdgt digits (the bench had 7): at 29 us a 0.1 ns
  step is the eighth digit.
- Fix: `option numdgt=12` in the bench.

## 41. The imbalance row failed on a new draw
- Seen: the sign-off run with the enable logic drawn: 3 of 30 samples over 1 dB, worst
  1.09 dB (sample 8, tt); before it, 0.87 dB worst, none over.
- Cause: the draw, not the amplifier: the new devices of lna_bias and lna_cbdiv take
  mismatch numbers of their own from the run's seed, so each sample's HBTs get other
  numbers (as in 33). The design's tail is what it was: 4 of 120 over 1 dB at 120 samples
  (`signoff sim signoff/hogdband.toml imbalance --samples 120`, extraction, commit
  ea6ea48), against 4 of 120 before; 30 samples all under 1 dB come out about one time in three at that rate.
- Not fixed: the row is on signoff/pending, unmet, with its figure. Holding every sample
  needs the input stage's CB devices better matched or less sensitive (18).

## 42. One mismatch sample had no operating point
- Seen: in the 120-sample imbalance run, sample 113 stopped with "The temperature limiting
  function received NaN" and "Transient op failed, timestep too small".
- Cause: not found. The same deck (seed 113) run again three times found its operating
  point each time; ngspice's HBT self-heating limiter received a NaN once.
- Done: that run counted 119 samples and said so; its rerun at commit ea6ea48 found an
  operating point for all 120. No sign-off run has met it.

## 43. The standby bench made the faults take most of CI
- Seen: in the first sign-off run with the new standby bench (one transient of 40 us
  after a 10 us supply ramp, and a second of 20 us), each of the two faults on its rows
  (gain_block_ten_times, park_removed) ran its 12 points one after another at 140 to
  300 s a point; the faults had not ended 15 minutes after the rows.
- Cause: a fault's run simulates its row at every point with one core, and every point of
  the standby bench simulated the 10 us power-up before the first state.
- Fix: two benches. benches/standby.sp starts from the standby's operating point (the
  supply at VCC, en low, iref off) and steps through the states and edges, 0.5 us each
  (10.5 us, about 8 s a point); benches/powerup.sp ramps the supply and reads the standby
  current at two time steps (about 16 s a point), and carries no fault. Both faults now
  run on the standby bench.

## 44. The stage benches ran a bias of their own
- Seen: with the enable switch in lna_bias, the model's stage runs read more gain than the
  stages in the amplifier: model_s21 0.36 dB at slow, 85 C in the first sign-off run
  (0.195 dB before); with replica loads on the bias line whose collectors sat at VCC it
  rose to 2.99 dB at fast, -20 C (stage 1: 13.48 dB alone against 12.65 dB).
- Cause: each stage bench has its own lna_bias, whose switch xs1 then carries two CE
  devices' base currents where the amplifier's carries six, while its replica in Qref's
  feed is sized for six: the stage alone ran a higher bias. The first replica loads had
  their collectors at VCC (2.625 V), past the kit's vce_max, where avalanche reverses a
  base current and lifted the bias line instead.
- Fix: the stage benches (and the other decks with a stage and its own lna_bias) load the
  bias line with four replica CE branches whose collectors sit at the cascode node's
  level (0.88 VCC less a VBE). The model then agrees with the amplifier within 0.004 dB
  (fast, tt) and 0.031 dB (slow) (`signoff sim signoff/hogdband.toml model`).

## 45. The kick bench took five minutes a point
- Seen: with the enable logic in lna_bias, one point of benches/kick.sp took 5 min 37 s
  (tt, one core); the sign-off run's fault lfb_ten_times_kick ran its 12 points one after
  another for over 20 minutes.
- Cause: the kick bench holds three circuits, each with its own lna_bias, so about 96
  hv MOS (the kit's PSP model, through OSDI) are evaluated at each of 56 000 steps of
  0.5 ps; a 1 ns stretch took 10.8 s, 2.9 s without them. The first 20 ns were the supply's
  ramp and settling.
- Fix: the bench starts from the operating point (kicks at 2, 5 and 8 ns, the run ends at
  10.1 ns) with tmax 2 ps: 28 s a point at tt. The settled circuits' late windows read
  about 1e-7 of the first swing (1e-11 before); with the strip ten times too long the
  chain still passes the bound right after the first kick (ring_dd 2.0 to 2.1 at fast and
  slow, 2.625 V, -20 C; the run ends at 2.27 ns).

## 46. The band collapses at slow transistors with the MIMs at their low corner
- Seen: the sign-off corners tie the kit's res and cap corners to the HBTs' (slow with
  wcs, fast with bcs). At the crossing slow_rcbcs (ss, hbt wcs, res and cap bcs; the
  corner that signoff/hogdband.toml now adds) the extracted amplifier gives the band's
  least 7.45 to 8.04 dB, Sdd21 at 140 GHz 14.00 dB and NF 10.43 dB (2.375 V, 85 C), with
  the gain's peak 3.5 to 4 GHz higher than at the lock's slow corner. The other crossing,
  fast_rcwcs, meets those rows.
- Cause: each interstage network (and stage 3's output) is a collector shunt line with a
  small series MIM (9 fF in the gain stages, 12.6 fF in the input stage), which sets both
  the resonance and the transformation to the next base. With the MIMs at -10% against
  the slow HBT, the three networks move up together while the amplifier's 3 dB bandwidth
  is 11 to 14 GHz at slow. At slow_rcbcs, giving only those six MIMs the
  capacitance they have at wcs (drawn 1.1055 times wider and longer, `make
  crossing-attempt-cause`) brings the band back to 14.00 and 12.70 dB (2.375 V, -20 and
  85 C; 14.18 and 13.09 dB at the lock's slow corner) and the peak to 143 and 140 GHz; the
  other passives at bcs take the remaining 0.4 dB at 85 C
  (docs/attempts/crossing_analysis.md).
- Fix: none kept. Three attempts, each rerun on a copy by `make crossing-attempts`
  (docs/attempts/crossing_1.md to crossing_3.md, with the cause run and the analysis in
  crossing_analysis.md): the networks retuned and staggered in this form (the band 12.88 dB
  and NF 10.02 dB at slow_rcbcs, 85 C, but Sdd11 and a gain stage's mu at fast_rcwcs and the
  band at the lock's slow corner then miss by about 0.1), the small MIMs' reactance taken
  from lines (the lines' loss at the base: Sdd21 7.4 dB, NF 11.1 dB), and double-tuned
  networks (the band 12.31 dB at the lock's slow corner). s21_band, s21_140 and nf_140 stay
  on signoff/pending, unmet at slow_rcbcs only.

## 47. The work detector stops at the crossing of slow transistors and low resistors
- Seen: at the crossing slow_rcbcs, 2.625 V, -20 C the whole amplifier's CB bases stay at
  the mid tap with the amplifier on (VCB of Q1 0.039 V, headroom_vcb_q1's floor 0.08 V);
  at 2.375 V, -20 C the stage benches' and the kick bench's operating points fail and the
  wake-up takes 11.95 ns. From a supply ramp, that stage bench settles with lna_bias's wn
  at 1.02 V, w at 1.34 V and wb at 1.45 V: the NOR and the inverter after it sit between
  their levels.
- Cause: xmdw (6/1 um hv nmos, its gate on vb) must sink the rhigh pull-up xrpu2 from
  req; with the hv nmos's threshold high (ss, cold) and rhigh low (bcs) it cannot pull wn
  under the NOR's threshold, more so at 2.625 V. The lock's slow corner pairs ss with
  rhigh at wcs, where the pull-up is weak.
- Fix: xmdw 8 um wide (6 um before), in one finger: two fingers put a second device in
  the extraction, whose own mismatch number shifted the HBTs' draw (the imbalance bench's
  worst sample 1.22 dB against 1.09 dB). The sign-off run: the CB bases at 0.851 to 0.885
  of the supply at the 20 points (the row cb_tap), wake-up at most 6.87 ns, the largest VCE
  in any state or edge 1.597 V; the dividers leave the working tap 3.8 to 11.8 ns after
  iref falls with en high (release_ns, printed by the standby bench). The standby bench
  sets nodesets at the standby's logic levels: with xmdw at 8 um ngspice's search for its
  operating point failed at fast, 2.625 V, 85 C (extracted), though the circuit's point is
  the same.
