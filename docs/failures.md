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

## 3. Gain at slow, 85 C: s21_140 and s21_band missed (open)
- Seen (sign-off run of this landing): Sdd21(140 GHz) is 9.9 dB at slow, 2.375 V, 85 C
  and 10.8 dB at 2.625 V (limit 16). It is 26.2 dB at tt and 42.5 dB at fast, -20 C.
  s21_band is 5.6 dB there (limit 13).
- Cause: the slow HBT (wcs: cje +17%, tf +11%, re +27%, beta about 250) at 85 C plus
  self-heating (rth about 6 K/mW at Nx=2, about 3 mW a device). The cascode core's MAG
  falls from 17.4 dB (tt) to 10.7 dB at 2 mA, and k rises from 2.0 to 4.4. The matches
  (loaded Q about 3 to 4, lines Q 15) lose about 5 dB a stage there. The design review
  budgeted 2.5 to 3 dB (finding 8).
- Attempts, each a whole-amplifier sparam run at slow, 2.375 V, 85 C:
  1. First cut: 2 mA a branch, Lfb 24 pH, networks tuned at tt for flat gain from 125 to
     155 GHz. Result: 10.6 dB.
  2. Lfb 30 pH, the largest the stability rule allows (docs/review.md, finding 6).
     Result: 11.0 dB.
  3. The imbalance levers (failure 6): emitter resistors, with the gain-stage devices split
     in two. Result: 9.9 dB. This was not an attempt at this row; it cost 1.1 dB here.
  Before the cells were written: exploration before the cells were written, with draft networks (Lfb 24 pH): 2.8 mA a
     branch gave 14.0 dB. A PTAT reference gave +1.4 dB. Neither reaches 16 dB.
- Status: open, on signoff/pending with its worst figure. The row needs a redesign of
  the matches for the slow-hot corner, or more current within the 50 mW limit.

## 4. Output match at fast, -20 C (open)
- Seen: Sdd22(140 GHz) is -4.9 dB at fast, 2.625 V, -20 C (limit -7); the first cut gave -3.0.
  It is -15.4 dB at tt.
- Cause: the output stage's high-pass L-match uses an 8 fF DC block and a 59 pH shunt
  line. The fast HBT's smaller output capacitance and its higher gain (the stage's k
  falls) move the collector impedance. The same gain spread as in failure 3.
- Status: open, on signoff/pending.

## 5. Noise figure at slow, 85 C (open)
- Seen: NF(140 GHz) is 11.0 dB at slow, 2.375 V, 85 C (limit 10); the first cut gave 10.9.
  It is 7.2 dB at tt.
- Cause: the input stage's gain falls with the slow-hot HBT (failure 3), so the second
  stage's noise counts more. The device's own noise also rises, with beta about 250.
- Status: open, on signoff/pending.

## 6. Gain imbalance under mismatch (open)
- Seen (first cut): 30 seeded mismatch samples at tt gave |dB S31 - dB S42| from 0.07 to
  2.82 dB, sigma 0.69 dB, with 11 samples over 1 dB.
- Cause: each HBT draws its area with 10% sigma. The CE device's current follows its area
  through the 2 kohm feed from a common vb (8.75% for 10%), and the gain follows the
  current. The CB devices move the matches through their capacitance. This is the hand
  estimate of design review 9: sigma about 0.8 dB, about 7 of 30 over.
- Fix, in part: a 60 ohm rsil emitter resistor per CE device (120 mV), bypassed by 0.96 pF,
  with two of them on Qref. The gain-stage devices and the input stage's CB devices are
  split into two Nx=1 instances. The output shunt lines are retuned. Now: sigma 0.30 dB,
  worst 1.15 dB, 1 of 30 over (sample 23). The levers and the per-device run are in
  docs/review.md.
- Status: open (one sample). The input device stays one two-emitter instance, as the
  specification names it, and it is now the largest term.

## 7. Power bench: parameters not visible in .control
- Seen: `let pdc = vdd * ...` failed with "RHS invalid".
- Cause: a `.param` is not a vector in ngspice's control language.
- Fix: the bench measures the supply voltage and the reference current in the transient
  (`meas ... avg v(src)`, `@iref[current]`) and computes from those.

## 8. Sweep files named with a variable before ".txt"
- Seen: `wrdata sweep_lfb_$lpf.txt` failed with "lpf.txt: no such variable".
- Cause: ngspice read the variable's name as `lpf.txt`.
- Fix: the sweep files carry no extension (`sweep_lfb_$lpf`).
