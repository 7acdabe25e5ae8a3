# hogdband: the project's review table

One line for each finding of the design review of the plan (design review, table of
findings), for each case of the second review of the plan (issue 4), and for each
finding of the review of the first cut (R1 to R14).
Each line names the test or run that shows the finding and gives its status.

The four leaf cells are drawn; "sign-off run" means `signoff run signoff/hogdband.toml`
on this landing, which simulates their extraction (capacitance only) with the stage
levels' lumped elements, at its 12 points (tt, slow, fast, each at 2.375 and 2.625 V and
at -20 and 85 C); "core run" means `signoff run signoff/core.toml`. "Typical run" means
`make` (tt, 2.5 V, 27 C, extracted). Lines of the first two tables that say "first cut"
keep the first cut's schematic figures, which the re-sized core replaced.

## Design review of the plan

| # | finding | test or run that shows it | status |
|---|---|---|---|
| 1 | mu tends to 1 behind a DC block | Port shunts on the port side of each DC block: 1.5 kohm at the antenna port, 1.1 kohm at each stage's output (one shunt serves the node between two stages). Stage benches print mu_dd_1g (1.096 at tt; 1.088 at slow, 1.106 at fast) and the least mu over 1 to 300 GHz. In the sign-off run the six mu rows hold at all 12 points on the extracted core (least 1.068, input stage dd at fast, 2.625 V, -20 C). The Lfb fault (tests/faults/lfb_ten_times.patch) fails mu_dd_gain (sign-off check faults) | closed on the extracted core |
| 2 | interstage node with no DC path | The port shunts give it one. In the sign-off run every whole-amplifier operating point converged, with no note of a transient fallback. sparam prints v_interstage_max_v = 0 V at all 12 points | closed |
| 3 | input series line with no node to land on | Port m at the DC block's inner plate; the line runs from m to b (stage_input, stage_gain). sparam prints vbe_q1_* (base to emitter): 0.894 V for all six at tt on the extracted core; power prints each stage's collector current, read through 0 V sources in series with the collector shunt lines on the stage level, which survive extraction: 2.79 mA in each of the six branches at tt | closed |
| 4 | ports that must be one net | lna_bias has ports "vb gnd", with iref fed into vb. R1 sits between vcc and vloc in each core. The power bench prints branch_ratio_* = IC / (2 iref): 0.996 in all six at tt (extracted), within 5%; `make power-corners` gives 0.933 to 1.043 over the 12 points (slow, 85 C lowest). core.toml's bias row holds a replica branch within 5% of 2 x iref at the three corners (0.987 to 1.048) | closed at tt; the slow, 85 C branches run 6.7% low |
| 5 | VCE(Q2) above the kit's 1.6 V | Divider at 0.84 VCC unloaded (lna_cbdiv), R1 halved to 10 ohm. Project rows headroom_q2 and headroom_q1 in the sign-off run: VCE(Q2) 1.171 to 1.319 V (at most 1.6), VCE(Q1) 0.903 to 1.256 V (at least 0.6), at all 12 points. core.toml's divider row holds vcb/vcc at slow, 85 C under two CB loads: 0.809 (0.805 to 0.855) | closed on the extracted core |
| 6 | mu >= 1.08 and "k just short of 1" on one stage | Replaced by the paper's rule on the core (R1 below). `make lfb-sweep` still runs the gain stage alone at fast, 2.625 V, -20 C against its strip (extracted core; the drawn loop of 5 pH stays): least mu dd / cc for a strip of 0, 2, 4, 5, 6, 8, 10, 12, 15, 20 pH: 1.088/1.106, 1.082/1.106, 1.074/1.099, 1.070/1.094, 1.065/1.090, 1.055/1.079, 1.044/1.067, 1.032/1.054, 1.011/1.030, 0.875/0.981. The product's strip is 3.8 pH; mu_dd falls under 1.05 near 9 pH. First cut: Lfb 28 pH with a 10 pH strap and Q 15 lines | closed (run recorded) |
| 7 | 30 GHz of band near k = 1 | sparam prints peak_ghz at every point. Sign-off run: the peak is at 139 GHz at slow, 85 C, 142 to 143 GHz at slow, -20 C and tt, 85 C, 146 GHz at tt, -20 C and 148 to 150 GHz at fast. At tt (typical run) the gain is 17.9 dB or more from 132 to 148 GHz. s21_band is missed at slow, 85 C: 12.06 dB (docs/failures.md, 15) | open: s21_band on signoff/pending |
| 8 | gain at slow, 85 C | s21_140 in the sign-off run: 16.09 dB at slow, 2.375 V, 85 C (the least of 12 points; 30.0 dB at fast, -20 C) on the extracted core. First cut: 15.9 dB | closed on the extracted core, with 0.09 dB of margin |
| 9 | gain imbalance under mismatch | The imbalance row, 30 seeded samples at tt on the extracted core: worst 1.19 dB (sample 4), 1 over 1 dB, sigma 0.29 (target 0.35). `make area-sens` records dS21/d(area) for each HBT: see "Imbalance sensitivity" below; attempts in docs/failures.md, 18 | open: imbalance on signoff/pending |
| 10 | capacitance-only extraction drops the loop inductance | Every inductance that the C-only extraction drops is stated on the stage level: the CB base loop (5 pH drawn, plus the 3.8 pH strip), each emitter bypass's return (7 pH) and C1's (7 pH), scaled together by kret. `make returns-up` runs the chain and both stages alone with all of them 50% up (kret = 1.5) at fast, 2.625 V, -20 C on the extracted core: least mu dd / cc 1.076/1.106 (chain), 1.057/1.101 (input stage), 1.061/1.089 (gain stage) | closed on the extracted core |
| 11 | a fixed R = wL/Q over-damps | cells/lines.spice: an R-L ladder of three branches; R follows sqrt(f) within 2.5% from 1 to 300 GHz, with tc1 = 3.9e-3 on every branch. tests/test_lines.py checks R at 14, 140 and 280 GHz, at 27 and -20 C, against the formula (and at 1 and 300 GHz) | closed |
| 12 | the layout fault named lvs, which kind models never runs | The four cells are drawn and judged in signoff/core.toml (kind analog): drc, lvs, pex pass (core run). Its fault layout_mirror_resistor (lna_bias's 4 kohm drawn at 2 kohm, build = "make layout") is caught by lvs:lna_bias. hogdband.toml gives each cell its layout, so the locked rows simulate the extraction | closed |
| 13 | ngspice's input-referred noise used unsquared | hogdband.noise.nf_db squares it. tests/test_noise.py: a lone 100 ohm series resistor gives sqrt(4kT 100 ohm) and NF 3.01 dB; matched 100 ohm attenuators give their loss | closed |

## Second review of the plan (issue 4)

| # | case | test or run that shows it | status |
|---|---|---|---|
| 1 | splitting the 600 fF breaks the virtual ground | Held, and worse than the case said: with the strap stated from the drawing (4 pH a half), each 300 fF unit and its strap to the virtual ground at vcb resonated at 145 GHz, and each stage alone fell to mu_dd 0.67 at fast cold on the extraction (docs/failures.md, 12). lna_cbdiv now feeds each unit from vcb through its own 400 ohm, with no strap; core.toml holds each unit's impedance at 140 GHz at 5 ohm or less (3.40 to 4.13 ohm). Each unit's ground tap is counted in the CB base loop | fixed |
| 2 | port mu is the only stability check | Held for the plan. benches/kick.sp: the whole amplifier, the input stage alone and a gain stage alone, side by side, ports terminated in 50 ohm, from a supply ramp, kicked differentially, in common mode and on the supply pad. Project rows ring_dd, ring_cc and ring_supply compare the swing 1.8 ns after each kick with its first swing, at most 0.05, at the 12 points, for each circuit. Sign-off run: at most 4.4e-8 (dd), 1.1e-4 (cc), 2.1e-4 (supply). With the Lfb fault on a copy the whole amplifier rings on differentially (ring_dd about 0.5 at slow, 85 C); the fault lfb_ten_times_kick holds this on ring_dd. The first cut's fault rang in common mode; Rcm now damps that mode | fixed. A loop slower than the 2 ns window (below about 1 GHz) would not show; mu is judged from 1 GHz up |
| 3 | band-edge budget leaves out the slow-corner loss | Held, and the sign-off run shows it: s21_band is 12.06 dB at slow, 85 C on the extracted core (first cut 11.1 dB) | still open: s21_band on signoff/pending |
| 4 | no supply source impedance | Held for the plan. Every bench now feeds vcc through 0.3 nH and 0.3 ohm. `make supply-sweep` (benches/supply_sweep.sp, the whole amplifier) at fast, 2.625 V, -20 C on the extracted core, for 0.001 to 3 nH: least mu_dd 1.085 and mu_cc 1.106 at every value (first cut: 1.124). The least mu lies at low frequency, where the port shunts set it. On the first cut, Scc21 at 3.6 GHz rose from -69 dB (no feed) to -49 dB (1 nH) | fixed; the datasheet states the allowed feed (up to 3 nH, the largest run) |

## Review of the first cut (R1 to R14)

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | Lfb sized against the lossy stage, not the core | `make core-k` (benches/core_k.sp): the gain-stage core alone (Q1, Q2, emitter bypasses and their returns, divider and CB loop, no matching lines), k of Sdd and Scc at 132 and 140 GHz against the loop, on the extracted core. At tt, 2.5 V, 27 C k = 1 at 132 GHz lies at 8.89 pH (dd) and 8.87 pH (cc); at fast, 2.625 V, -20 C at 2.45 pH. Lfb = 8.8 pH: 5 pH of drawn loop and a 3.8 pH strip (k 1.01 at 132 GHz at tt). Table below. The mu rows then hold at the 12 points with qline from the corner (sign-off run; least 1.068, fast cold, input stage dd; gain stage 1.075 dd, 1.100 cc) | closed on the extracted core |
| R2 | line Q stated as 15 at every corner | cells/lines.spice: tline takes q = {qline}, lfb q = {qstrip}, the corner's parameters from the lock; no cell or deck states a Q (the line-model test deck states its own .param). Sign-off run at the 12 points | closed |
| R3 | least mu pinned by the port shunts | sparam and the stage benches print mu_dd_hf_min and mu_cc_hf_min (100 to 300 GHz). Sign-off run, extracted: chain 1.085 / 1.202 (dd / cc, least of 12 points, fast cold), input stage 1.068 / 1.108, gain stage 1.075 / 1.100. core.toml holds each stage's hf mu at 1.05 or more at the three corners | closed |
| R4 | gain at slow hot: network loss and core MAG | `make core-mag`: table below. s21_140 16.09 dB at slow, 85 C, extracted (limit 16, target 17.5: met with 0.09 dB); the spread from fast, -20 C to slow, 85 C is 13.9 dB (target 12); s21_band 12.06 dB (limit 13) | s21_140 closed; s21_band open (docs/failures.md, 15) |
| R5 | Sdd22 at fast cold on an 8 fF MIM | Lfb by R1; 4 kohm collector loads; the output MIM is 2.5 um (9 fF), under 20 fF, so its +-10% corner (bcs, wcs) and mismatch are in every run. s22_140 -3.62 dB at fast, 2.625 V, -20 C, extracted | open: s22_140 on signoff/pending (docs/failures.md, 16) |
| R6 | extraction merges parallel devices | One Nx=2 device at every CE and CB position; none in parallel. The extracted netlists list Xq1p, Xq1n, Xq2p, Xq2n apart in each core (run folders of the sign-off run, cells.spice); the imbalance row runs on the extraction: worst 1.19 dB, sigma 0.29 | R6 closed; imbalance open (docs/failures.md, 18) |
| R7 | bypass MIMs return to an ideal ground | Stated returns on the stage level from the drawn geometry (layout/draw.py; straight-bar partial inductance, Rosa/Grover): each emitter bypass 7 pH (4.4 pH emitter side, 2.2 pH plate return on TopMetal2), C1 7 pH; each 300 fF unit's tap in the CB loop. `make returns-up` with all of them 50% up at fast cold: least mu 1.057 (finding 10's line) | closed on the extracted core |
| R8 | the bias law and power at 85 C | Law kept: iref = 1.4 mA (T / 300.15 K)^2, in the README and the datasheet (Interface). `make iref-sens`: Sdd21(140) for iref -10% / 0 / +10%: 27.0 / 27.8 / 28.6 dB at tt, 15.7 / 16.1 / 16.2 dB at slow, 85 C (band 11.8 / 12.1 / 12.1). `make power-corners`: 31.7 to 37.4 mW at -20 C, 59.3 to 70.9 mW at 85 C; 47.1 mW at tt, 2.5 V, 27 C. `make datasheet` prints both tables from those runs | closed |
| R9 | mask and worst-corner pick used only by tests; the sensitivity run copies the model header | `make area-sens` is the command bench area_sens (hogdband/sensitivity.py) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it writes no header of its own and runs on the extraction. hogdband/datasheet.py (`make datasheet`) picks every row's worst point of the sign-off run's values.csv with hogdband.corners.worst, and applies hogdband.masks.AMPLIFIER_MASK to the sparam bench's Touchstone at each of the 12 points and at typical (the datasheet's Gain mask table) | closed |
| R10 | the planned model fault moved only the transistor side of s21_error_db | The model (hogdband/model.py) and its command bench (model, hogdband/model_bench.py) take every figure from the stages' own runs at the corner. Faults, each caught by `signoff run` on a copy: gain_feed_20k (tests/faults/gain_feed_20k.patch: lna_gain's 2 kohm feeds written and drawn as 20 kohm, build = "make layout") on the project row model_gain, model.s21_140_db >= 13 dB: the model reads 25.45 / 12.93 / 27.46 dB at tt / slow / fast (clean 27.96 / 16.24 / 28.89); top_strip_out (tests/faults/top_strip_out.patch: the top level leaves both gain stages at strip = 0) on model_s21: 0.66 / 0.64 / 0.24 dB (clean 0.12 / 0.15 / 0.05) | closed; the feed fault is caught at slow by 0.07 dB only: a design that gains 0.1 dB at slow, 85 C lets it through, and the sign-off's fault check then fails, loudly |
| R11 | stage 3 a cell no mu row judges | One stage_gain cell, instantiated twice in cells/hogdband.spice; the collector loads and every network size are in lna_gain and stage_gain, so both gain stages carry them | closed |
| R12 | the emitter bypass's return has no place | Each bypass MIM's ground plate is its own port (eg_p, eg_n, vg), drawn as a separately labelled Metal5 piece; the stage level joins each to gnd through its stated inductance. LVS passes (core run) | closed |
| R13 | core.toml's rows judge the resistor, or nothing | core.toml: bias_ic_ratio, a replica Nx=2 branch with its 20 ohm and 2 kohm, current through a 0 V source, against 2 x iref: 0.987 to 1.048 (0.95 to 1.05); cbdiv_vcb_ratio under two CB loads at slow, 85 C: 0.809 (0.805 to 0.855); cbdiv_zcb_p, _n, each unit at 140 GHz: 3.40 to 4.13 ohm (5 at most); and each stage's hf mu, dd and cc | closed (the bias row's margin at fast is 0.2%) |
| R14 | "Lfb removed" and the GDS as build output | Stage levels take l_loop (drawn, stated) and l_strip; strip = 0 (stage_gain, passed on by hogdband) takes the strip out and keeps the loop. `make check` runs `make layout` before the sign-off, and the layout fault has build = "make layout" (caught by lvs). `make nofb` (benches/nofb.sp, tt, 2.5 V, 27 C, extracted): whole amplifier 27.30 dB without the strips, 27.84 dB with them, least hf mu dd 1.112 / 1.106, cc 1.234 / 1.220; gain stage alone 8.19 / 8.41 dB, hf mu dd 1.106 / 1.103, cc 1.145 / 1.135; in the datasheet | closed |

### Core k against the loop (R1, `make core-k`, extracted core)

| Lfb (pH) | 0 | 2 | 4 | 5 | 6 | 8 | 8.8 | 10 | 12 | 14 | 16 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| k dd, 132 GHz, tt | 2.02 | 1.80 | 1.57 | 1.45 | 1.33 | 1.10 | 1.01 | 0.88 | 0.67 | 0.47 | 0.28 | -0.04 |
| k cc, 132 GHz, tt | 2.02 | 1.80 | 1.56 | 1.45 | 1.33 | 1.10 | 1.01 | 0.88 | 0.66 | 0.47 | 0.28 | -0.04 |
| k dd, 140 GHz, tt | 2.21 | 1.95 | 1.69 | 1.56 | 1.43 | 1.18 | 1.08 | 0.93 | 0.70 | 0.48 | 0.29 | -0.06 |
| MAG (MSG where k < 1), 140 GHz, tt (dB) | 15.7 | 16.3 | 16.9 | 17.3 | 17.7 | 18.9 | 19.7 | 21.3 | 21.1 | 20.9 | 20.7 | 20.2 |
| k dd, 132 GHz, fast cold | 1.23 | 1.04 | 0.85 | 0.75 | 0.65 | 0.45 | 0.37 | 0.26 | 0.08 | -0.08 | -0.23 | -0.48 |
| k cc, 132 GHz, fast cold | 1.23 | 1.05 | 0.85 | 0.75 | 0.65 | 0.45 | 0.37 | 0.26 | 0.08 | -0.08 | -0.23 | -0.48 |
| MSG or MAG, 140 GHz, fast cold (dB) | 20.8 | 22.3 | 24.1 | 24.0 | 23.9 | 23.8 | 23.7 | 23.6 | 23.4 | 23.2 | 22.9 | 22.4 |

With no strap between the 300 fF units (each has its own feed) dd and cc agree. At fast
cold the core is below k = 1 from 2.45 pH up: there the stages' networks hold the rows
(R1's fix in the plan), which the sign-off run shows.

### Core MAG and network loss per stage (R4, `make core-mag`, extracted core)

The core's figure is its MAG at 140 GHz where k >= 1, else its MSG, at the product's loop
(gain stage 8.8 pH, input stage 5 pH, benches/core_k.sp with incore = 0 or 1). The
stage's is the same figure of the stage alone with its networks (gmax_dd_140_db of the
stage bench); k in brackets is the core's at 132 GHz. Near k = 1 the core's MAG
approaches its MSG, which no stage can use with
its margin; the difference is therefore an upper bound of the networks' loss.

| corner | gain core | gain stage | difference | input core | input stage | difference |
|---|---|---|---|---|---|---|
| tt, 2.5 V, 27 C | 19.7 (MAG, k 1.01) | 11.4 | 8.3 | 21.7 (MSG, k 0.51) | 10.9 | 10.8 |
| slow, 2.375 V, 85 C | 11.7 (MAG, k 2.43) | 6.1 | 5.6 | 12.5 (MAG, k 1.60) | 5.1 | 7.4 |
| fast, 2.625 V, -20 C | 23.7 (MSG, k 0.37) | 16.0 | 7.7 | 24.0 (MSG, k -0.58) | 16.4 | 7.6 |

At slow, 85 C, where both cores are stable, the gain stage's networks (lines at Q 15, the
series MIM and the 1.1 kohm port shunt; the 4 kohm collector loads count in both figures)
cost 5.6 dB against the plan's 2.5; the input stage's 7.4 dB include its input line, the 1.5
kohm port shunt and the 2 kohm base feed at the port. This is where s21_band's and
nf_140's shortfall lies (docs/failures.md, 15 and 17).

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

Re-sized core (one Nx=2 device a position, 20 ohm emitter resistors, Rcm, 4 kohm collector
loads), extracted, dB of imbalance per +10% area (`make area-sens`, tt, 2.5 V, 27 C):
stage-1 Q2 0.27, stage-1 Q1 0.15, stage-2 Q1 and Q2 0.14 each, stage-3 Q2 0.17, stage-3 Q1
0.03, Qref 0. The linear estimate of sigma from HBT area alone is 0.59 dB; the 30-sample
row on the same extraction gives sigma 0.29 dB (worst 1.19 dB, 1 of 30 over). The
estimate adds each device's share at 10% alone; why the sampled sigma is half of it was
not run down. Attempts are in
docs/failures.md, 18.

## The model against the transistors (R10)

The model bench (hogdband/model_bench.py, in the sign-off run) and `make model-check`
(the same with the whole amplifier's own 140 GHz transient at nine levels), extracted
core. Model / whole amplifier; the noise fit's and the compression fit's largest misfit
over their points; the stage transients' small-signal gain against their .sp.

| point | Sdd21 at 140 GHz, dB (error) | NF at 140 GHz, dB | OP1dB, dBm | noise fit misfit, dB | Rapp misfit, input / gain stage, dB | transient against .sp, dB |
|---|---|---|---|---|---|---|
| tt, 2.5 V, 27 C | 27.96 / 27.84 (0.12) | 7.03 / 7.03 | 1.18 / 0.85 | 1.2e-05 | 0.18 / 0.06 | 0.014 |
| slow, 2.375 V, 85 C | 16.24 / 16.09 (0.15) | 10.51 / 10.49 | -0.47 / -1.33 | 1.2e-05 | 0.06 / 0.09 | 0.028 |
| fast, 2.625 V, -20 C | 28.89 / 28.84 (0.05) | 5.04 / 5.04 | 0.46 / -0.52 | 1.2e-05 | 0.39 / 0.36 | 0.019 |

Sdd21 and NF agree within 0.16 and 0.02 dB: the stages see the same extracted cells, and
the four-port transfer matrices keep the interstage mismatch. The model's OP1dB reads
0.3 to 1.0 dB above the whole amplifier's. At tt the chain's gain against Pin follows
the whole amplifier's within 0.11 dB from -50 to -18 dBm in, about 6 dB into compression
(the model bench's json records, amplifier_power against chain). Two likely causes of the
gap, not separated by a run: at slow the model starts 0.2 dB above the whole amplifier's
transient at -50 dBm; and each stage's Rapp law is taken into 100 ohm, while in the chain
a gain stage drives the next one's input (Sdd11 about -4 dB at tt). The stretch row
op1db (at least -12 dBm) is met with 11 dB to spare by either figure.
