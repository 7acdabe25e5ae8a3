# hogdband: the project's review table

One line for each finding of the design review of the plan (design review, table of
findings) and for each case of the second review of the plan (issue 4). Each line
names the test or run that shows the finding and gives its status. All figures are
from the schematic. No block is drawn yet, so nothing here is extracted.

"Sign-off run" means `signoff run signoff/hogdband.toml` on this landing, at its 12
points (tt, slow, fast, each at 2.375 and 2.625 V and at -20 and 85 C). "Typical run"
means `make` (tt, 2.5 V, 27 C).

## Design review of the plan

| # | finding | test or run that shows it | status |
|---|---|---|---|
| 1 | mu tends to 1 behind a DC block | Port shunts of about 900 ohm (lna_input, lna_gain). Stage benches print mu_dd_1g (typical run: 1.117, dd and cc) and the least mu over 1 to 300 GHz. In the sign-off run mu_dd_input, mu_cc_input, mu_dd_gain and mu_cc_gain hold at all 12 points (least 1.107; chain least 1.107). The Lfb fault (tests/faults/lfb_ten_times.patch) fails mu_dd_gain (sign-off check faults: passed) | closed on the schematic |
| 2 | interstage node with no DC path | The port shunts give it one. In the sign-off run every whole-amplifier operating point converged, with no note of a transient fallback. sparam prints v_interstage_max_v = 0 V (typical run) | closed |
| 3 | input series line with no node to land on | Port m at the DC block's inner plate; the line runs from m to b (stage_input, stage_gain). sparam prints vbe_q1_* (base to emitter; 0.894 to 0.895 V for all six at tt); power prints each CE device's collector current ic_* (2.789 mA in stage 1, 2 x 1.386 mA in stages 2 and 3 at tt) | closed |
| 4 | ports that must be one net | lna_bias has ports "vb gnd", with iref fed into vb. R1 sits between vcc and vloc in each core. The power bench prints branch_ratio_* = IC / (2 iref): 0.990 to 0.996 at tt, within 5% | closed |
| 5 | VCE(Q2) above the kit's 1.6 V | Divider at 0.83 VCC (lna_cbdiv), raised for the 4 mA branches at 85 C of the bias law. Project rows headroom_q2 and headroom_q1 in the sign-off run: VCE(Q2) is 1.120 to 1.314 V (at most 1.6), VCE(Q1) (collector to emitter, above the emitter resistor) is 0.877 to 1.225 V (at least 0.6), at all 12 points | closed on the schematic |
| 6 | mu >= 1.08 and "k just short of 1" on one stage | `make lfb-sweep` (benches/lfb_sweep.sp) runs the gain stage alone at fast, 2.625 V, -20 C. Least mu dd / cc against Lfb: 24 pH 1.118/1.118, 28 pH 1.111/1.111, 29 pH 1.110/1.109, 30 pH 1.108/1.101, 30.5 pH 1.107/1.085, 31 pH 1.105/1.066, 32 pH 1.079/1.001, 34 pH 0.966/0.878, 40 pH 0.651/0.564. k of Sdd at 140 GHz: 3.08, 2.32, 2.15, 2.00, 1.92, 1.85, 1.71, 1.45, 0.83. MSG at 140 GHz falls from 25.3 dB at 8 pH to 21.2 dB at 40 pH. By the architecture's definition alone Lfb would be 30 pH; see finding 10 for 28 pH | closed (run recorded) |
| 7 | 30 GHz of band near k = 1 | sparam prints peak_ghz at every point; the sign-off run logs it at slow and fast. At tt the gain is at least 25.9 dB from 132 to 148 GHz (target 16 from 133 to 147) and about 17 dB or more from 125.9 to 154.9 GHz (target 13). The peak is at 138 GHz at tt and moves to about 131 GHz at slow and 139 to 146 GHz at fast. s21_band is missed at slow, 85 C (11.1 dB; docs/failures.md, 3) | open: s21_band on signoff/pending |
| 8 | gain at slow, 85 C | s21_140 in the sign-off run: 15.9 dB at slow, 2.375 V, 85 C; 16.9 to 41.5 dB at the other 11 points. The budget's 2.5 to 3 dB a stage was short: about 5 dB a stage is lost there. Attempts are in docs/failures.md, 3 | open: s21_140 on signoff/pending |
| 9 | gain imbalance under mismatch | The imbalance row runs 30 seeded samples at tt. First cut: 0.07 to 2.82 dB, sigma 0.69, 11 over 1 dB. With the levers (below) and 60 ohm emitter resistors: worst 1.15 dB, sigma 0.30, 1 over. As landed, after the gain fix (20 ohm, retuned gain stages): worst 1.55 dB, sigma 0.46, 6 over. `make area-sens` records dS21/d(area) for each HBT: see "Imbalance sensitivity" below |
| 10 | capacitance-only extraction drops the loop inductance | Lfb stands for the whole loop, with the drawn loop stated as 5 pH (stage_gain). The Lfb sweep (finding 6) is the sensitivity run: with the loop 50% above its stated value, Lfb + 2.5 pH must keep mu >= 1.05 at fast, 2.625 V, -20 C. At 28 pH that is 30.5 pH: mu 1.107 dd and 1.085 cc. At 30 pH, the largest value by the definition alone, it would be 32.5 pH, with mu_cc about 0.97. So Lfb is 28 pH | closed on the schematic (no layout yet) |
| 11 | a fixed R = wL/Q over-damps | cells/lines.spice: an R-L ladder of three branches; R follows sqrt(f) within 2.5% from 1 to 300 GHz, with tc1 = 3.9e-3 on every branch. tests/test_lines.py checks R at 14, 140 and 280 GHz, at 27 and -20 C, against the formula (and at 1 and 300 GHz) | closed |
| 12 | the layout fault named lvs, which kind models never runs | No block is drawn. signoff/pending keeps each undrawn leaf cell and the layout fault under keys with no colon. core.toml comes with the layout | open: not built yet |
| 13 | ngspice's input-referred noise used unsquared | hogdband.noise.nf_db squares it. tests/test_noise.py: a lone 100 ohm series resistor gives sqrt(4kT 100 ohm) and NF 3.01 dB; matched 100 ohm attenuators give their loss | closed |

## Second review of the plan (issue 4)

| # | case | test or run that shows it | status |
|---|---|---|---|
| 1 | splitting the 600 fF breaks the virtual ground | Held for the plan. lna_cbdiv now has vcb_p and vcb_n with 300 fF each; the strap to the divider tap is a lumped strip, 10 pH a half, on the stage level, in every stage and chain bench. With the strap in, the gain stage's stability edge at fast, -20 C moved (finding 6's sweep is with it). Each capacitor's ground-return inductance is counted in the Lfb loop (stated 5 pH), not as its own element | fixed in the netlist; the drawn strap's value waits for the layout |
| 2 | port mu is the only stability check | Held for the plan. benches/kick.sp: the whole amplifier, the input stage alone and a gain stage alone, side by side, ports terminated in 50 ohm, from a supply ramp, kicked differentially, in common mode and on the supply pad. Project rows ring_dd, ring_cc and ring_supply compare the swing 1.8 ns after each kick with its first swing, at most 0.05, at the 12 points, for each circuit. With the Lfb fault on a copy, the gain stage alone oscillates in common mode after its kick (ring_cc 0.999 at fast, 2.625 V, -20 C); the sign-off configuration holds this as the fault lfb_ten_times_kick | fixed. A loop slower than the 2 ns window (below about 1 GHz) would not show; mu is judged from 1 GHz up |
| 3 | band-edge budget leaves out the slow-corner loss | Held, and the sign-off run shows it: s21_band is 11.1 dB at slow, 85 C. At tt the gain is about 17 dB or more from 125.9 to 154.9 GHz, against the case's suggested 23.5 dB | still open: s21_band on signoff/pending |
| 4 | no supply source impedance | Held for the plan. Every bench now feeds vcc through 0.3 nH and 0.3 ohm. `make supply-sweep` (benches/supply_sweep.sp) at fast, 2.625 V, -20 C, for 0.001 to 3 nH: least mu_cc 1.1239 and mu_dd 1.1240 at every value. The least mu lies at low frequency, where the port shunts set it. On the first cut, Scc21 at 3.6 GHz rose from -69 dB (no feed) to -49 dB (1 nH) | fixed; the datasheet will state the allowed feed (datasheet not built yet) |

## Imbalance sensitivity (design review 9)

`make area-sens` (hogdband/sensitivity.py) runs the whole amplifier at tt, 2.5 V, 27 C,
once with every HBT at nominal and once for each HBT with its area alone 10% larger
(and smaller). The area enters as the kit's mismatch model scales it (area = qarea on
the typical VBIC model). It prints the change of dB|S31|, dB|S42| and of the imbalance
at 140 GHz. Signs: + is the p half.

First cut (every CE and CB device one Nx=2, emitters grounded), dB per +10% area:

| device | dIC | dImb |
|---|---|---|
| Qref | 0.2% | 0 (both halves move -0.78 dB) |
| stage 1 Q1 | 8.75% | 0.34 |
| stage 1 Q2 | 0.08% | 0.27 |
| stage 2 Q1 | 8.75% | 0.21 |
| stage 2 Q2 | 0.08% | 0.12 |
| stage 3 Q1 | 8.75% | 0.17 |
| stage 3 Q2 | 0.08% | 0.32 (0.51 for -10%) |

Stage-1 Q1 and stage-3 Q2 dominate. Resistor and MIM mismatch alone (HBT mismatch off, in
a copy) gave sigma 0.026 dB over the 30 samples. Q1 acts through its current, which
follows its area through the 2 kohm feed. Q2 acts at a fixed current, through its
capacitance and resistance.

Levers tried, each with the 30-sample row at tt:
- A: about 25 ohm of emitter resistance per CE device (50 mV), RF-bypassed by 0.96 pF;
  Qref gets twice that. Result: sigma 0.57, worst 1.91 dB, 8 over 1 dB. The device's own
  emitter resistance scales with its area, so 50 mV only halved the current spread.
- B: 60 ohm (120 mV), and every CE and CB device split into two Nx=1 instances. Result:
  sigma 0.29, worst 1.48 dB, 1 over; 0.7 dB of gain lost to collector capacitance.
- C: B with the output shunt lines retuned (stage 1 58 pH, gain stages 60 pH). Result:
  sigma 0.24, worst 1.19 dB, 1 over.
- D: C with the input device kept one Nx=2 instance, as the specification names it
  (a two-emitter npn13G2). Result: sigma 0.30, worst 1.15 dB (sample 23), 1 over. tt gain
  26.2 dB and NF 7.16 dB (first cut: 26.2 and 7.11). Slow, 85 C gain fell from 11.0 to 9.9 dB.
- As landed: D, then the gain fix of docs/failures.md, 3. That fix uses a bias law, 20 ohm
  emitter resistors and retuned gain stages; bisecting showed the retune is what moves
  the imbalance. Result: sigma 0.46, worst 1.55 dB, 6 over.

As landed, dB per +10% area (`make area-sens`): stage-1 Q1 0.19 (0.28 for -10%); stage-3
Q2 halves 0.19 each (0.25); stage-1 Q2 halves 0.10; stage-2 Q1 and Q2 halves and stage-3 Q1
halves 0.06 to 0.12. The collector current follows the area by 4.5% (stage 1) and 7.2%
(gain stages) for 10%. The linear estimate of sigma from HBT area alone is 0.58 to 0.71 dB.
