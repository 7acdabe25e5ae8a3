# hogdband: the project's review table

One line for each finding of the design review of the plan (design review, table of
findings), for each case of the second review of the plan (issue 4), and for each
finding of the review of the first cut (R1 to R14), and for each finding of the review
of the drawn core (R15 to R26), and for each finding of the review of the drawn-true core
(R27 to R31). The standby mode (R26) has its own section at the end. Each line names the test or run that shows the finding and gives its status.

The four leaf cells are drawn, the cores as the review of the drawn core asked (each
300 fF unit beside its CB base, a ground plane, the input block at its CE base, Q2 on
Q1, every put-back inductance at a cut), at the design point chosen on the drawn-true
core (README, "Design point"). "Sign-off run" means `signoff run
signoff/hogdband.toml` on this design, which simulates the extraction (capacitance only)
with the stage levels' lumped lines and strips and the cuts' inductances put back, at its
12 points (tt, slow, fast, each at 2.375 and 2.625 V and at -20 and 85 C); "core run"
means `signoff run signoff/core.toml`. docs/runs.md holds the tables of the drawn core's
design runs, written by `make runs-doc` from the runs' files; the datasheet's tables are
written by `make datasheet` from the runs it names. Lines that say "first cut", "landed
drawing" or "drawn-true core" keep earlier figures, which this design replaced.

## Design review of the plan

| # | finding | test or run that shows it | status |
|---|---|---|---|
| 1 | mu tends to 1 behind a DC block | Port shunts on the port side of each DC block: 1.5 kohm at the antenna port, 1.1 kohm at each stage's output (one shunt serves the node between two stages). Stage benches print mu_dd_1g (least 1.088 over the 12 points) and the least mu over 1 to 300 GHz. In the sign-off run the six mu rows hold at all 12 points (least 1.077, gain stage dd at fast, 2.625 V, -20 C). The Lfb fault (tests/faults/lfb_ten_times.patch, the strip 92 pH for 9.2 pH) fails mu_dd_gain at all 12 points, least -0.719 (sign-off check faults) | closed on the extracted core |
| 2 | interstage node with no DC path | The port shunts give it one. In the sign-off run every whole-amplifier operating point converged, with no note of a transient fallback. sparam prints v_interstage_max_v = 0 V at all 12 points | closed |
| 3 | input series line with no node to land on | Port m at the DC block's inner plate; the line runs from m to b (stage_input, stage_gain). sparam prints vbe_q1_* (base to emitter) and vcb_q1_min_v, vcb_q2_min_v (R27); power prints each stage's collector current, read through 0 V sources in series with the collector shunt lines on the stage level, which survive extraction | closed |
| 4 | ports that must be one net | lna_bias has ports "vb gnd", with iref fed into vb. R1 sits between vcc and vloc in each core. The power bench prints branch_ratio_* = IC / (2 iref): 0.983 in all six at tt (sign-off run), within 5%; `make power-corners` prints them at the 12 points (the datasheet, Supply power). core.toml's bias row holds a replica branch within 5% of 2 x iref at the three corners (core run: 0.969 to 1.035, with the mirror centred after the divider's change, docs/failures.md 27) | closed |
| 5 | VCE(Q2) above the kit's 1.6 V | Divider at 0.88 VCC unloaded (lna_cbdiv; 0.84 before R27), R1 halved to 10 ohm. Project row headroom_q2 in the sign-off run: VCE(Q2) 1.074 to 1.212 V (at most 1.6) at all 12 points; VCE(Q1)'s 0.6 V floor gave way to rows on VCB of Q1 and Q2 (R27). core.toml's divider row holds vcb/vcc at slow, 85 C under two CB loads: 0.856 (0.831 to 0.882; core run) | closed |
| 6 | mu >= 1.08 and "k just short of 1" on one stage | Replaced by the paper's rule on the core (R1 below). `make lfb-sweep` runs the gain stage alone at fast, 2.625 V, -20 C against its strip (this design; the drawn loop of 2.14 pH stays): least mu dd / cc for a strip of 0, 2, 4, 5, 6, 8, 10, 12, 15, 20, 30 pH: 1.101/1.106, 1.101/1.106, 1.099/1.106, 1.095/1.106, 1.091/1.106, 1.082/1.105, 1.073/1.095, 1.062/1.083, 1.044/1.063, 0.860/1.023, 0.496/0.911. The product's strip is 9.2 pH; mu_dd falls under 1.05 between 12 and 15 pH. Landed drawing: strip 3.8 pH on a stated 5 pH loop. First cut: Lfb 28 pH with a 10 pH strap and Q 15 lines | closed (run recorded) |
| 7 | 30 GHz of band near k = 1 | sparam prints peak_ghz at every point. Sign-off run: the peak is at 140 GHz at slow, 85 C, 143 to 144 GHz at slow, -20 C and tt, 85 C, 147 GHz at tt, -20 C and 149 to 150 GHz at fast. s21_band is met: 13.12 dB least, at slow, 2.375 V, 85 C (drawn-true core 12.76 dB, landed drawing 12.06 dB; docs/failures.md, 15) | closed |
| 8 | gain at slow, 85 C | s21_140 in the sign-off run: 16.71 dB at slow, 2.375 V, 85 C (the least of 12 points; the most, 29.74 dB, at fast, 2.625 V, 85 C). Drawn-true core: 16.40 dB; landed drawing: 16.09 dB; first cut: 15.9 dB | closed, with 0.71 dB of margin |
| 9 | gain imbalance under mismatch | The imbalance row, 30 seeded samples at tt, sign-off run: worst 1.42 dB (sample 8), 3 over 1 dB, signed RMS 0.57 dB (target 0.35; drawn-true core 1.55 dB, RMS 0.58; landed drawing 1.19 dB, 1 over). `make area-sens` records dS21/d(area) for each HBT before and after this design point: see "Imbalance sensitivity" below; attempts in docs/failures.md, 18 | open: imbalance on signoff/pending |
| 10 | capacitance-only extraction drops the loop inductance | Every inductance that the C-only extraction drops sits at a cut of the drawn core and is put back on the stage level with the value computed from the drawing (R22): the CB base to its unit and the unit's return (the drawn loop, 2.14 pH), each emitter to its bypass plate and the plate's return, the cascode node, C1's return (docs/runs.md, "Put-back inductances"); kret scales them all. `make returns-up` runs the chain and both stages alone with all of them 50% up (kret = 1.5) at fast, 2.625 V, -20 C: least mu dd / cc 1.095/1.106 (chain), 1.095/1.106 (input stage), 1.072/1.093 (gain stage) (docs/runs.md) | closed |
| 11 | a fixed R = wL/Q over-damps | cells/lines.spice: an R-L ladder of three branches; R follows sqrt(f) within 2.5% from 1 to 300 GHz, with tc1 = 3.9e-3 on every branch. tests/test_lines.py checks R at 14, 140 and 280 GHz, at 27 and -20 C, against the formula (and at 1 and 300 GHz) | closed |
| 12 | the layout fault named lvs, which kind models never runs | The four cells are drawn and judged in signoff/core.toml (kind analog): drc, lvs, pex pass (core run). Its fault layout_mirror_resistor (lna_bias's 4 kohm drawn at 2 kohm, build = "make layout") is caught (core run: faults 1 of 1). hogdband.toml gives each cell its layout, so the locked rows simulate the extraction | closed |
| 13 | ngspice's input-referred noise used unsquared | hogdband.noise.nf_db squares it. tests/test_noise.py: a lone 100 ohm series resistor gives sqrt(4kT 100 ohm) and NF 3.01 dB; matched 100 ohm attenuators give their loss | closed |

## Second review of the plan (issue 4)

| # | case | test or run that shows it | status |
|---|---|---|---|
| 1 | splitting the 600 fF breaks the virtual ground | Held, and worse than the case said: with the strap stated from the drawing (4 pH a half), each 300 fF unit and its strap to the virtual ground at vcb resonated at 145 GHz, and each stage alone fell to mu_dd 0.67 at fast cold on the extraction (docs/failures.md, 12). lna_cbdiv feeds each unit from vcb through its own 400 ohm, with no strap; the units are drawn in the cores beside their CB bases (R15), and core.toml's rows gain_zcu_p, _n and input_zcu_p, _n hold each unit's impedance at 140 GHz at 5 ohm or less (core run: 3.45 to 4.21 ohm). Each unit's return to the plane is a cut, part of the drawn loop | fixed |
| 2 | port mu is the only stability check | Held for the plan. benches/kick.sp: the whole amplifier, the input stage alone and a gain stage alone, side by side, ports terminated in 50 ohm, from a supply ramp, kicked differentially, in common mode and on the supply pad. Project rows ring_dd, ring_cc and ring_supply compare the swing 1.8 ns after each kick with its first swing, at most 0.05, at the 12 points, for each circuit. Sign-off run: at most 4.5e-8 (dd), 1.1e-4 (cc), 2.1e-4 (supply). With the Lfb fault on a copy the whole amplifier oscillates differentially; the fault lfb_ten_times_kick holds this on ring_dd (sign-off run: 2.09 at fast, 2.375 V, 85 C, the swing reached over the kick bench's 0.1 V bound, where the run ended early (R31); 10 of its 16 values over 0.05). The first cut's fault rang in common mode; Rcm now damps that mode | fixed. A loop slower than the 2 ns window (below about 1 GHz) would not show; mu is judged from 1 GHz up |
| 3 | band-edge budget leaves out the slow-corner loss | Held: s21_band was 12.76 dB at slow, 2.375 V, 85 C on the drawn-true core (landed drawing 12.06 dB, first cut 11.1 dB); at this design point the sign-off run gives 13.12 dB there (README, "Design point"; the budget, R17) | closed |
| 4 | no supply source impedance | Held for the plan. Every bench now feeds vcc through 0.3 nH and 0.3 ohm. `make supply-sweep` (benches/supply_sweep.sp, the whole amplifier) at fast, 2.625 V, -20 C, for 0.001 to 3 nH: the datasheet (Interface, Supply feed) gives the least mu from that run. The least mu lies at low frequency, where the port shunts set it. On the first cut, Scc21 at 3.6 GHz rose from -69 dB (no feed) to -49 dB (1 nH) | fixed; the datasheet states the allowed feed (up to 3 nH, the largest run) |

## Review of the first cut (R1 to R14)

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R1 | Lfb sized against the lossy stage, not the core | `make core-k` (benches/core_k.sp): each core alone (Q1, Q2, emitter bypasses, the 300 fF units and divider, every cut's put-back inductance; no matching lines), k of Sdd and Scc at 132 and 140 GHz against the whole loop Lfb = drawn loop + strip (docs/runs.md, "Core k against the loop"). Gain core at tt, 2.5 V, 27 C, re-run at this design point (the divider moved the cores' operating points): k = 1 at 132 GHz at 11.42 pH (dd) and 11.40 pH (cc); so Lfb = 11.34 pH, the drawn loop of 2.14 pH and a 9.2 pH strip, still holds the rule (k dd 1.008). At fast, 2.625 V, -20 C k = 1 lies at 3.71 pH. Input core at tt: k = 1 at 3.17 pH (dd), above its drawn loop of 2.14 pH (k 1.100), so it takes no strip. The mu rows then hold at the 12 points with qline from the corner (sign-off run; least 1.077, gain stage dd at fast, 2.625 V, -20 C) | closed |
| R2 | line Q stated as 15 at every corner | cells/lines.spice: tline takes q = {qline}, lfb q = {qstrip}, the corner's parameters from the lock; no cell or deck states a Q (the line-model test deck states its own .param). Sign-off run at the 12 points | closed |
| R3 | least mu pinned by the port shunts | sparam and the stage benches print mu_dd_hf_min and mu_cc_hf_min (100 to 300 GHz). Sign-off run, least of the 12 points: chain 1.098 dd / 1.165 cc; input stage 1.095 / 1.151, gain stage 1.077 / 1.099. core.toml holds each stage's hf mu at 1.05 or more at the three corners (core run: least 1.077, gain stage dd at fast) | closed |
| R4 | gain at slow hot: network loss and core MAG | `make core-mag`: docs/runs.md, "Core MAG and network loss per stage". s21_140 16.71 dB at slow, 2.375 V, 85 C (limit 16, target 17.5: met with 0.71 dB); the spread from 16.71 to 29.74 dB over the 12 points is 13.0 dB (target 12); s21_band 13.12 dB (limit 13). The per-stage budget is R17's (`make budget`, below) | closed |
| R5 | Sdd22 at fast cold on an 8 fF MIM | Lfb by R1; 4 kohm collector loads; the output MIM is 2.5 um (9 fF), under 20 fF, so its +-10% corner (bcs, wcs) and mismatch are in every run. s22_140 -3.13 dB at fast, 2.625 V, -20 C (sign-off run; drawn-true core -3.40 dB, landed drawing -3.62 dB). The bound and the design point: R18 below | open: s22_140 on signoff/pending (docs/failures.md, 16) |
| R6 | extraction merges parallel devices | One Nx=2 device at every CE and CB position; none in parallel. The extracted netlists list Xq1p, Xq1n, Xq2p, Xq2n apart in each core (run folders of the sign-off run, cells.spice); the imbalance row runs on the extraction: worst 1.42 dB, signed RMS 0.57 dB | R6 closed; imbalance open (docs/failures.md, 18) |
| R7 | bypass MIMs return to an ideal ground | Each bypass plate's return, each unit's and C1's is a cut to the core's ground plane, its inductance computed from the drawing (hogdband/inductance.py) and put back on the stage level (R16, R22; docs/runs.md). `make returns-up` with all of them 50% up at fast cold: least mu 1.072 (finding 10's line) | closed |
| R8 | the bias law and power at 85 C | Law kept: iref = 1.4 mA (T / 300.15 K)^2, in the README and the datasheet (Interface). `make iref-sens` (Sdd21 at 140 GHz and the band for iref -10% / 0 / +10% at tt and at slow, 85 C) and `make power-corners` (the 12 points): the datasheet prints both tables from those runs (Interface; Supply power). The power row at tt: 46.51 mW (sign-off run; limit 50) | closed |
| R9 | mask and worst-corner pick used only by tests; the sensitivity run copies the model header | `make area-sens` is the command bench area_sens (hogdband/sensitivity.py) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; it writes no header of its own and runs on the extraction. hogdband/datasheet.py (`make datasheet`) picks every row's worst point of the sign-off run's values.csv with hogdband.corners.worst, and applies hogdband.masks.AMPLIFIER_MASK to the sparam bench's Touchstone at each of the 12 points and at typical (the datasheet's Gain mask table) | closed |
| R10 | the planned model fault moved only the transistor side of s21_error_db | The model (hogdband/model.py) and its command bench (model, hogdband/model_bench.py) take every figure from the stages' own runs at the corner. Faults, each caught by `signoff run` on a copy (sign-off run): gain_load_tenth (tests/faults/gain_load_tenth.patch: lna_gain's 4 kohm collector loads written and drawn as 400 ohm, build = "make layout") on the project row model_gain, model.s21_140_db >= 13 dB: 11.87 dB at slow (clean 16.91 dB); top_strip_out (tests/faults/top_strip_out.patch: the top level leaves both gain stages at strip = 0) on model_s21: 1.25 dB at slow, 2 of 3 points over 0.5 dB (clean 0.19 dB at most). The earlier feed fault (lna_gain's feeds at 20 kohm, caught by 0.04 dB on the drawn-true core) read 13.06 dB at this design point and was re-aimed (docs/failures.md, 28) | closed |
| R11 | stage 3 a cell no mu row judges | One stage_gain cell, instantiated twice in cells/hogdband.spice; the collector loads and every network size are in lna_gain and stage_gain, so both gain stages carry them | closed |
| R12 | the emitter bypass's return has no place | Each bypass MIM's ground plate is its own port (eg_p, eg_n; C1's vg), a labelled piece beside the core's ground plane; the stage level joins each to gnd through the cut's inductance computed from the drawing (R22). LVS passes (core run) | closed |
| R13 | core.toml's rows judge the resistor, or nothing | core.toml: bias_ic_ratio, a replica Nx=2 branch with its 20 ohm and 2 kohm, current through a 0 V source, against 2 x iref: 0.969 to 1.035 (0.95 to 1.05); cbdiv_vcb_ratio under two CB loads at slow, 85 C: 0.856 (0.831 to 0.882, the divider of R27); the units' rows moved to the cores that draw them, gain_zcu_p, _n and input_zcu_p, _n, each unit at 140 GHz: 3.45 to 4.21 ohm (5 at most); and each stage's hf mu, dd and cc (core run) | closed (the bias row's margin is 1.5% at fast, 1.9% at slow) |
| R14 | "Lfb removed" and the GDS as build output | Stage levels take the drawn loop (two cuts, put back) and l_strip; strip = 0 (stage_gain, passed on by hogdband) takes the strip out and keeps the loop. `make check` runs `make layout` before the sign-off, and the layout fault has build = "make layout". `make nofb` (benches/nofb.sp, tt, 2.5 V, 27 C): the whole amplifier and the gain stage alone with the strips out and in, Sdd21 at 140 GHz and least hf mu; the datasheet (Without the gain-enhancing strips) prints them from that run | closed |

The core-k run's tables and the core-MAG table are in docs/runs.md ("Core k against the
loop", "Core MAG and network loss per stage"), written from the runs by `make runs-doc`.
On this drawing, at slow, 85 C, where both cores are stable, the gain stage's networks
(lines at the corner's Q, the series MIM and the port shunt; the 4 kohm collector loads
count in both figures) cost 5.23 dB against the plan's 2.5, and the input stage's 6.68 dB
include its input line, the port shunt and the base feed at the port: this is where
s21_band's and nf_140's shortfall lies (docs/failures.md, 15 and 17; the budget run, R17,
is the next issue's).

## Imbalance sensitivity (design review 9)

`make area-sens` on the drawn-true core before this issue's design point (commit 42e4c76)
and at this design point, as the command bench prints it (dB per 10% area; the p and n
devices of a position are mirror images). The linear estimate from HBT area alone, 0.562
and then 0.556 dB, matches the signed imbalance's RMS over the 30 samples, 0.581 and then
0.568 dB (R29). Shares of the variance at this design point (the mean of the + and - slopes,
squared): stage 1 58% (its CB devices alone 40%), stage 2 27%, stage 3 14%; with the gain
stages perfectly matched the floor is about 0.43 dB (0.44 dB on the drawn-true core), over
finding 9's target of 0.35 dB.

Before (drawn-true core):

```
# hogdband area sensitivity at 140 GHz, corner tt, 2.5 V, 27.0 C: one device at +-10% (VBIC area, as the mismatch model), changes in dB per 10% area
# nominal: dB S31 21.0192, dB S42 21.0192, imbalance (S31 - S42) +0.0000 dB
# dImb-: the change for -10%, sign flipped (equal to dImb+ if linear); dIC: the device's half (Qref: mean of the six)
# device      Nx  IC0 mA  dIC+ %   dS31+   dS42+   dImb+   dImb-
# ref_qr       1   2.789   -4.25  -0.389  -0.389  -0.000   0.000
# s1_q1p       2   2.790    4.46   0.186   0.030   0.156   0.233
# s1_q2n       2   2.790    0.06   0.507   0.261   0.247   0.232
# s1_q2p       2   2.790    0.06   0.261   0.507  -0.247  -0.232
# s1_q1n       2   2.790    4.46   0.030   0.186  -0.156  -0.233
# s2_q1p       2   2.789    4.46   0.289   0.391  -0.103  -0.107
# s2_q2n       2   2.789    0.06   0.532   0.356   0.177   0.170
# s2_q2p       2   2.789    0.06   0.356   0.532  -0.177  -0.170
# s2_q1n       2   2.789    4.46   0.391   0.289   0.103   0.107
# s3_q1p       2   2.789    4.46   0.251   0.273  -0.022  -0.016
# s3_q2n       2   2.789    0.06   0.152   0.002   0.150   0.140
# s3_q2p       2   2.789    0.06   0.002   0.152  -0.150  -0.140
# s3_q1n       2   2.789    4.46   0.273   0.251   0.022   0.016
# linear estimate of sigma(S31 - S42) from HBT area alone (10% sigma a device), root-sum-square of dImb: + 0.548, - 0.581, mean slope 0.562 dB
```

At this design point:

```
# hogdband area sensitivity at 140 GHz, corner tt, 2.5 V, 27.0 C: one device at +-10% (VBIC area, as the mismatch model), changes in dB per 10% area
# nominal: dB S31 21.1443, dB S42 21.1443, imbalance (S31 - S42) +0.0000 dB
# dImb-: the change for -10%, sign flipped (equal to dImb+ if linear); dIC: the device's half (Qref: mean of the six)
# device      Nx  IC0 mA  dIC+ %   dS31+   dS42+   dImb+   dImb-
# ref_qr       1   2.752   -4.33  -0.398  -0.398   0.000   0.000
# s1_q1p       2   2.753    4.43   0.155   0.024   0.131   0.207
# s1_q2n       2   2.753    0.06   0.481   0.226   0.255   0.242
# s1_q2p       2   2.753    0.06   0.226   0.481  -0.255  -0.242
# s1_q1n       2   2.753    4.43   0.024   0.155  -0.131  -0.207
# s2_q1p       2   2.752    4.44   0.282   0.383  -0.101  -0.105
# s2_q2n       2   2.752    0.06   0.547   0.366   0.181   0.175
# s2_q2p       2   2.752    0.06   0.366   0.547  -0.181  -0.175
# s2_q1n       2   2.752    4.44   0.383   0.282   0.101   0.105
# s3_q1p       2   2.752    4.44   0.249   0.271  -0.022  -0.015
# s3_q2n       2   2.752    0.06   0.176   0.022   0.153   0.143
# s3_q2p       2   2.752    0.06   0.022   0.176  -0.153  -0.143
# s3_q1n       2   2.752    4.44   0.271   0.249   0.022   0.015
# linear estimate of sigma(S31 - S42) from HBT area alone (10% sigma a device), root-sum-square of dImb: + 0.546, - 0.572, mean slope 0.556 dB
```

The figures below are older: from the landed drawing and before.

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
row on the same extraction gives sigma 0.29 dB (worst 1.19 dB, 1 of 30 over). That sigma
is the spread of the absolute values, which the sign-off tool prints for the row; the
signed difference's RMS, which the estimate predicts, was not printed then (R29). Attempts
are in docs/failures.md, 18.

## The model against the transistors (R10)

The model bench (hogdband/model_bench.py, in the sign-off run) and `make model-check`
(the same with the whole amplifier's own 140 GHz transient at nine levels): the
datasheet's Model section prints the model against the whole amplifier at tt, slow and
fast (Sdd21 and its error, NF, OP1dB, the fits' misfits) from those runs. Sign-off run:
the model's Sdd21 at 140 GHz differs from the whole amplifier's by 0.19 dB at most (row
model_s21, at slow); its OP1dB is -0.67 dBm at slow (stretch row op1db, at least -12
dBm). `make model-check` at this design point: the model's OP1dB reads 0.35 (tt), 0.84
(slow) and 1.25 dB (fast) above the whole amplifier's own transient (drawn-true core:
0.59 to 1.04 dB). Two likely causes, not
separated by a run: on the landed drawing the model started 0.2 dB above the whole
amplifier's transient at -50 dBm at slow, and each stage's Rapp law is taken into 100 ohm,
while in the chain a gain stage drives the next one's input.

## Review of the drawn core (R15 to R26)

"Sign-off run" here is the whole `signoff run signoff/hogdband.toml` on the redrawn
cores (their extraction, capacitance only, with the stage levels' lumped lines and strips
and the inductances of the cuts put back); "core run" is `signoff run signoff/core.toml`
on the same drawing. docs/runs.md holds the design runs' tables, written by `make
runs-doc` from the runs' own files.

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R15 | the CB base loop was stated, not drawn: the units sat in lna_cbdiv, 22 um or more from the CB stubs | Each 300 fF unit is drawn in its core beside its CB base (layout/draw.py), its ground plate on the core's plane; lna_cbdiv keeps the divider and the units' 400 ohm feeds. The drawn loop is two cuts, the CB base to the unit's top plate and the unit's ground plate to the plane: 2.14 pH computed from the drawing (docs/runs.md, "Put-back inductances"); only the gain stage's strip is lumped. `make core-k` re-run on this extraction (docs/runs.md, "Core k against the loop"): Lfb 11.34 pH in the gain stage (loop 2.14 + strip 9.2 pH, k dd 1.008 at 132 GHz at tt, re-run at this design point); the input core's rule lies at 3.17 pH, above its drawn loop, so it has no strip. Sign-off run: the six mu rows hold at the 12 points, least 1.077 (gain stage dd, fast, 2.625 V, -20 C). `make returns-up` (kret 1.5) at fast, 2.625 V, -20 C: least mu dd / cc 1.095 / 1.106 (chain), 1.095 / 1.106 (input stage), 1.072 / 1.093 (gain stage), docs/runs.md | closed |
| R16 | stated inductances were typed: bypass plates joined to nothing, no plane, a 4.5 pH input line over 27 um, the cascode strap neither short nor stated | A Metal1 ground plane in each core (Cell.ground_plane) beside every bypass plate; the bypass plates, the units and C1 reach it through cuts (eg, cg, vg). The input block sits at Q1's base: abutted in lna_gain, so the gain stage's 4.5 pH input line is gone; Q2 stands on Q1, and the cascode node is a cut (x - xe, 2.14 pH). hogdband/inductance.py computes every put-back inductance from the link geometry that layout/draw.py exports (`make inductances` writes cells/cuts.spice). tests/test_inductance.py: the microstrip against Pozar's design example (the numbers as recalled; no copy of the book was read), the bar against Neumann's integral, Rosa's and Grover's long-bar forms; no tabulated bar value was read, so that part of the finding's test is not done; zero, negative, NaN, infinite and non-numeric dimensions are refused, naming the dimension. tests/test_cuts.py fails where cells/ and the drawing differ by more than 10% | closed, except the tabulated bar value (not read) |
| R17 | the slow, hot gain is eaten by the collector shunt lines | `make budget` (hogdband/budget.py): at slow, 2.375 V, 85 C and fast, 2.625 V, -20 C, each core's and stage's MAG, the in-chain gains, what each line, the port shunts, the loads and the strips cost, and the collector node's extracted capacitance; the tables before and after this design point are under "The budget" below. At slow hot the collector lines still cost 5.1 dB (stage 1) and 7.8 dB (both gain stages) of the 16.71 dB | closed (run recorded) |
| R18 | Sdd22 at fast cold has a bound; the loads trade it against the band | `make output-bound` (hogdband/output_bound.py, tests/test_output_bound.py) on this design's 12 Touchstones: -7.37 dB ("The output bound" below). The design point (README, "Design point") keeps s21_140, the band and NF and spends the output match: a network built for the bound met Sdd22 (-7.51 dB) and lost s21_140 (15.68 dB) and the band (11.06 dB) at slow hot; 2 kohm loads reached -5.09 dB and lost the band (docs/failures.md, 16). Sign-off run: s22_140 -3.13 dB at fast, 2.625 V, -20 C; s21_band 13.12 dB at slow, 2.375 V, 85 C | band closed; s22_140 open on signoff/pending |
| R19 | the imbalance's worst sample comes from three CB devices' area draws | `make area-sens` before and after ("Imbalance sensitivity" below): stage 1 carries 60% of the variance, its CB device 36%. The gain stages split into two half cascodes a half, on the extracted netlist of this design point (each instance on its own nodes): signed RMS 0.52 dB, worst 1.20 dB, 2 over, and the band at slow hot 12.40 dB; stage 1's devices cannot be split (the specification's two-emitter input device and its cascode node). docs/failures.md, 18. Sign-off run: worst 1.42 dB (sample 8), 3 of 30 over 1 dB, signed RMS 0.57 dB | open: on signoff/pending |
| R20 | no figure states the peak and the 3 dB bandwidth | The sparam bench sweeps 100 to 200 GHz at 0.5 GHz beside its log sweep and prints peak_db, peak_ghz and the 3 dB edges at every point (hogdband.figures.response_figures, tests/test_irefsteps.py on a tuned peak of known edges; a peak at the sweep's end or a gain that does not fall 3 dB on both sides is an error). The datasheet's Response table is written from the sign-off run's 12 points: peak 16.71 to 45.59 dB at 140.0 to 151.5 GHz, 3 dB bandwidth 6.11 (fast, 2.625 V, -20 C) to 14.45 GHz (slow, 2.375 V, 85 C) | closed |
| R21 | README figures retyped, some at the wrong point | The README's results table is written by `make datasheet` (hogdband/datasheet.py) from the sign-off run's values.csv, each row's worst point picked by hogdband.corners.worst; docs/runs.md likewise from the design runs. The prose figures of this table are copied from the named runs | closed for the README's table and docs/runs.md |
| R22 | a drawn strap cannot also be the gap where an inductance is put back | One cut for each put-back inductance: two labelled pieces, a port each (LVS clean, core run), the link's geometry exported to build/gds/links.json. tests/test_cuts.py: each stage-level inductance's two nodes are distinct nets in the extracted netlist (build/extracted, `make extract`), every cut is put back, and the stated values agree with the drawing within 10%. `make returns-up` scales them all (kret 1.5, R15's line) | closed |
| R23 | a plane under the collector node would cost the slow, hot gain | The plane keeps out of Q2's collector, the load resistors, the series MIM and the collector wiring (layout/draw.py's keepouts). Collector node c_p per half, extracted (docs/runs.md; `make budget`): lna_gain 3.03 fF on the landed drawing (tests/fixtures/landed_extraction/), 2.49 fF on the drawn-true core, 2.09 fF at this design point; lna_input 2.54, 2.28 and 2.03 fF. Steps on lna_gain (extracted c_p per half): 2.495 fF; the series MIM turned, 2.329 fF; a single-via stack to Metal5, 2.204 fF; the load resistor beside the riser, 2.094 fF. The issue asked for the MIM's Metal5 bottom plate away from the collector; measured, the top plate on the collector cost more, through the 1.64 um TopMetal1 feed that it needs (about 0.15 fF a um), so the bottom plate is on the collector. The load's body now lies partly under that plate; the extraction draws a resistor body as its own node and counts no capacitance to it, so that coupling (under 1 um^2 of overlap, to a body whose far end is vloc) is not in the figure | closed |
| R24 | an xschem view of the hand-written leaf cells is not the signed-off amplifier | `make views` writes the delivered netlist build/views/hogdband.spice (hogdband/views.py: lines, cuts, the extracted leaf cells of `make extract`, the stage levels and the top level, under a header naming sources, commit and what a deck supplies; qline and qstrip read from the locked corners, never set in it). xschem/hogdband.sym includes it; tests/test_symbol.py netlists xschem/hogdband_tb.sch with xschem in batch mode (empty HOME, the kit's xschemrc), runs it in ngspice at typical and holds Sdd21 at 140 GHz within 0.05 dB of the sign-off run's s21_amp_db at tt (27.4228 against 27.4228 dB in the helper's run); tests/test_views.py: a missing or non-Magic cell stops the generator with no file written. The README and the datasheet point users at it | closed |
| R25 | noise parameters cannot come from the noise bench | The noise_view bench (hogdband/noiseview.py, benches/noise_view.sp; `make noise-view`, part of `make views`): the whole amplifier's .noise from 120 to 160 GHz at 1 GHz from eight differential source impedances (R plus a series L or C, so each moves with frequency; the fit takes zs(f) as written) and one held out, fitted at each frequency by the model's least squares; the view is Sdd at 100 ohm with the noise block (build/views/hogdband_noise_CORNER.s2p) at tt, slow, fast. tests/test_noiseview.py: the fit at 100 ohm against the noise bench within 0.05 dB and the held-out source within 0.1 dB at every frequency, each corner; read back by hogdband.touchstone and by scikit-rf. Both errors are under 1e-9 dB: .noise is linear, so F has the four-parameter form exactly; a fit that kept each source at its 140 GHz impedance missed its own points by 0.060 dB (the helper's check), which the held-out test would catch. At 140 GHz, tt: Fmin 6.41 dB, Rn 88.3 ohm, Gamma_opt 0.212 at 129.9 deg (datasheet, Views) | closed |
| R26 | a wake-up row on 2% settling measures the thermal pole | The standby issue: an enable pin en (an sg13_hv_nmos switch at the foot of each divider, drawn in lna_cbdiv, DRC and LVS clean, core run PASS). The project's rows standby_current (<= 10 uA) and wakeup (<= 10 ns to every branch current within 10% and every vcb within 1%) at the 12 points, from one transient with no RF (benches/standby.sp). Sign-off run: standby 0.055 to 0.096 uA; wake-up 3.51 (fast, 2.375 V, 85 C) to 6.17 ns (slow, 2.625 V, -20 C). The dominant electrical time constant found by doubling each resistor and capacitor in turn (`make wake-sens`, table below): the gain stages' 300 fF input block with its 2 kohm base feed. The thermal drift, stated apart: 10 ns after en rises the furthest branch is 0.33 to 0.98% from its settled value over the 12 points; with the model's self-heating off 0.13% against 0.73% (tt). The mode fault gain_block_ten_times (that block drawn and written 140 um for 14 um) fails wakeup at all 12 points, 29.8 to 49.2 ns. Tone run (`make wake-tone`, tt): Sdd21 within 1 dB 4.04 ns after en rises | closed |

## Review of the drawn-true core (R27 to R31)

"Sign-off run" and "core run" as above, on this design point; "drawn-true core" is the
landing before it (commit 5f6a310 and the figures of the review). The design point and its
trade are in the README ("Design point").

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R27 | Q1 at VCB about 0 at slow, 2.375 V, 85 C; the 0.6 V VCE floor is the wrong test | `make divider-sweep` (a DC source of dvcb volts in each 300 fF unit's feed on the stage levels, 0 V in the product; hogdband/dividersweep.py), at slow, 85 C and fast, -20 C, before and after (tables below): the band's plateau lay 0.075 to 0.14 V above the 0.84 tap, and falls once VCB(Q2) is under about 0.2 V; VCE(Q2) falls as the bases rise, so the kit's 1.6 V does not bind. The divider is 0.88 VCC (lna_cbdiv, 0.22 mA as before); at this design point the band peaks at dvcb 0 to +0.05 V. Project rows headroom_vcb_q1 (VCB(Q1) >= 0.08 V) and headroom_vcb_q2 (VCB(Q2) >= 0.20 V) replace headroom_q1 at the 12 points: the sign-off run of the design point (recorded in commit a89077d, before the enable switches), least 0.121 V (slow, 2.375 V, 85 C) and 0.221 V (fast, 2.375 V, 85 C); headroom_q2 (VCE(Q2) <= 1.6 V) stays, largest 1.212 V there. The last sign-off run's figures of the three rows are in the datasheet's table of figures, written from that run. core.toml's divider row: 0.856 at slow, 85 C (0.831 to 0.882). The raised bases took the mirror's replica to 1.057 at fast; Qref's emitter units were shortened to centre it (docs/failures.md, 27) | closed |
| R28 | the reference's law sits at the slow-hot gain peak | Recorded from the review's probes (not re-run here): iref 20% up +0.01 dB at 140 GHz (band -0.21 dB), 20% down -1.06 dB (NF 0.02 dB lower). The current was not searched; the mirror's centring (3% less current everywhere) cost the band 0.06 dB at slow hot, as that slope says | recorded |
| R29 | "sigma 0.374" is the spread of absolute differences | The imbalance bench prints imbalance_signed_db beside the row's figure; the datasheet and the README give the signed RMS over the 30 samples (the typical column of the imbalance row). Drawn-true core: RMS 0.581 dB, worst 1.547 dB; this design point: RMS 0.568 dB, worst 1.425 dB (sign-off run). `make area-sens` before and after ("Imbalance sensitivity" above); splits and their cost in docs/failures.md, 18 With the enable switches (standby issue) the sign-off run's 30 samples read worst 0.87 dB, RMS 0.47 dB, none over: the switches' own mismatch draws changed the HBTs' draws, no HBT or network changed (docs/failures.md, 18 and 33). 120 samples (`signoff sim ... imbalance --samples 120`): with the switches worst 1.39 dB, 4 over 1 dB, RMS 0.49 dB; the design before them worst 1.44 dB, 12 over, RMS 0.54 dB | met at the locked 30 samples; the tail over 1 dB remains at 120 |
| R30 | changes at the input or output judged at one corner | Every change of this design point was judged at slow, 2.375 V, 85 C and at fast, 2.625 V, -20 C, then at the 12 points (the design runs m1, m2 and the helpers' runs), and the sign-off run judges all 12: Sdd11 -7.55 dB at fast, 2.625 V, -20 C (the input network kept its 0.55 dB margin), the fast-cold peak still at 150 GHz | closed |
| R31 | CI time: the kick fault oscillates for minutes | benches/kick.sp stops the transient once any output passes 0.1 V and prints the swing reached over that bound (ring_dd, ring_cc of the circuit that passed it; docs/failures.md, 30). A passing run is unchanged: the 12 points gave the same ring figures before and after (out_vmax_v, the largest output of a passing run, 2.5 to 2.7 mV). Sign-off run: the faults took 184 s (drawn-true core's CI: 2253 s); CI on a clean clone 8 min 26 s on 8 cores, from 43 min 45 s (below) | closed |

## Review of the modes and views (R32 to R40; issue 22)

"Sign-off run" is `make signoff` at commit ea6ea48 (with uncommitted edits to the README and to the text of views.py's header only) (`signoff run signoff/hogdband.toml`,
then `signoff/core.toml`), extraction; "schematic" runs are `signoff sim ... --schematic`.

| # | finding | test or run that shows it | status |
|---|---|---|---|
| R32 | standby overstresses Q1 (VCE 2.01 V); en low with iref on runs 2.2 mA | lna_bias takes en: its switch xs1 joins the iref pin to the cores' bias line only while en is high; with en low the line goes to a trickle diode and iref runs in Qref. lna_cbdiv switches both legs and parks the CB bases at 0.745 VCC (2 Mohm of rhigh); a mid switch holds them there while the bias comes up or goes down; the dividers open 37 to 88 ns after en falls (docs/failures.md, 37 to 39). Drawn, DRC and LVS clean (core run: SIGNOFF PASS). The standby bench (every state of en and iref, the 20 edges between them) and the powerup bench print the largest VCE of any HBT and ngspice's SOA warnings; rows standby_vce and powerup_vce (at most 1.6 V) and standby_soa and powerup_soa (0) at the 12 points. Sign-off run: the largest VCE in any state or edge 1.388 to 1.573 V over the 12 points (Q2 of stage 1 as it wakes, slow, 2.625 V, -20 C), while the supply rises 1.283 to 1.551 V, no SOA warning in either bench; en low with iref on 3.89 to 6.90 uA (row standby_iref_on, at most 10 uA). The fault park_removed (tests/faults/park_removed.patch, lna_cbdiv's xrpb removed from netlist and drawing) fails standby_vce in the sign-off run | closed |
| R33 | s22_140: the bound read as proof; the attempts on scratch copies | The four records docs/attempts/s22_140_1.md to _3.md and s22_140_analysis.md (`make s22-attempts` reruns each patch on a clone; `make output-search`: the bound's least cost 0.646 dB at slow, 85 C; 1270 ladders of one to four elements, best least margin -0.58 dB, -0.34 dB with the lines at Q 25; "The output match's record" below, run at 85a974f, before the standby's cells, whose RF it does not change beyond the rows' movement in the table below) | open: out of reach, on signoff/pending with its best figure |
| R34 | gain set by iref tabled at typical only | `make iref-steps` at tt, slow 2.375 V 85 C and fast 2.625 V -20 C ("Gain set by iref at three corners" below); the datasheet offers the mode over the steps that keep the band's least within 3 dB of Sdd21 at 140 GHz at all three: none does, the law's own included, and the datasheet says so. At 0.25 x iref the enable logic keeps the dividers in their mid state (0.5 to 1.1 dB less gain than before it; below), which the datasheet states | closed; the 0.25 x iref threshold noted |
| R35 | the standby figure was the ramp's displacement current; the drift not as stated | The powerup bench reads the standby current 2 to 4 us after a 10 us ramp, at tmax 10 and 4 ns, both printed, their spread a row (at most 10%; sign-off run at most 0.024%); the power-up interval 0.10 to 2.56 us after the 10 us ramp (the sign-off run); the drift is the collector currents' largest distance from their settled values once they have reached them: 0.58 to 1.18%, 11 to 22 ns after en rises, over the 12 points (0.10% at tt with the HBTs' self-heating off, `make wake-sens`). Both benches' comments state their timetables | closed |
| R36 | the integrator's items | README and the delivered netlist's header: PDK=ihp-sg13g2, PDK_ROOT, the OSDI models and what ngspice prints without them (tests/test_symbol.py runs it); the datasheet's tables of Sdd11, Sdd22, Scc21, CMRR and the mode conversion at the 12 points and the vcc pin's current apart from iref (the sign-off run, `make power-corners`); the noise view's S block over 120 to 160 GHz, read by scikit-rf with no NaN (tests/test_noiseview.py) | closed |
| R37 | no drawing of the whole amplifier | issue 23 | open (next issue) |
| R38 | quoted figures | VCB(Q1) and VCB(Q2) quoted from the sign-off run's table of results (the README, the datasheet) or with their run; the enable switch of the last design is gone (lna_cbdiv's switches are quoted from an operating point of the cell alone at three corners); the divider sweep re-run on this design (below) | closed |
| R39 | the park must respect leakage | A trickle of a fraction of a microampere in each cascode from lna_bias's trickle diode defines the cascode node (Q2's VBE about 0.5 V); `make standby-gmin` at 1e-12 and 1e-10 S at the 12 points (table below) | closed |
| R40 | a park of 0.8 Mohm or more settles in about 0.1 us; the top leg must be switched | The park is 2 Mohm (0.26 us); the powerup bench reads standby 2 to 4 us after the ramp; the top leg's hv pmos (217 ohm at tt, 159 to 304 ohm) is in the ratio (xrt shortened to 1.95 um) and in the divider sweep; the switches ordered: on the way up the dividers first, the bias line after, the mid level until the CE devices conduct; on the way down the bias line first. A supply that rises faster than 10 us takes the HBTs past 1.6 V while the park catches up (`make standby-ramp`: with the supply rising in 1 us the largest VCE during power-up is 1.66 to 1.85 V at slow and fast, 2.625 V, -20 and 85 C, and in 20 ns 1.69 to 1.71 V at 85 C (1.52 and 1.54 V at -20 C), ngspice printing SOA warnings in those six runs; 10 us: at most 1.55 V at the 12 points); the datasheet states the rise time | closed |
| R29 (again) | the imbalance row's 30 samples are a draw | Sign-off run: 3 of 30 over 1 dB (1.09 dB worst); the enable logic's devices draw mismatch numbers of their own. 120 samples (`signoff sim signoff/hogdband.toml imbalance --samples 120`): 4 of 120 over 1 dB, worst 1.09 dB (at ea6ea48; an earlier run of the same 120 samples, before the stage benches' replicas, lost sample 113 to an operating point that did not converge, docs/failures.md 42) | open, on signoff/pending (docs/failures.md, 41) |

CI on a clean clone (`.ci/run`, empty HOME) at commit 0b220d2: 10 min 0 s on 8 cores;
hogdband SIGNOFF OPEN (29 of 31 rows; s22_140 and imbalance on signoff/pending), its
faults 6 of 6 in 307 s, core SIGNOFF PASS, 382 tests passed.

### The locked rows before and after (issue 22)

Each locked row's worst figure in the last sign-off run before this issue (the README's
table of results at commit 95ec4fc) and in the sign-off run of this issue; en is high in
every locked bench.

| row | worst before | worst after | moved | where (after) |
|---|---|---|---|---|
| Differential gain Sdd21 at 140 GHz, extracted, every corner | 16.71 | 16.695 dB | -0.015 | slow temp=85 vdd=2.375 |
| Least Sdd21 from 132 to 148 GHz, extracted, every corner | 13.12 | 13.089 dB | -0.031 | slow temp=85 vdd=2.375 |
| Input match Sdd11 at 140 GHz, extracted, every corner | -7.547 | -7.5424 dB | +0.0046 | fast temp=-20 vdd=2.625 |
| Output match Sdd22 at 140 GHz, extracted, every corner | -3.13 | -3.1341 dB | -0.0041 | fast temp=-20 vdd=2.625 |
| Noise figure at 140 GHz from .noise, extracted, every corner | 9.962 | 9.9684 dB | +0.0064 | slow temp=85 vdd=2.375 |
| Least differential mu, 1 to 300 GHz, whole amplifier, extracted, every corner | 1.087 | 1.0873  | +0.0003 | slow temp=-20 vdd=2.625 |
| Least common-mode mu, 1 to 300 GHz, whole amplifier, extracted, every corner | 1.088 | 1.0878  | -0.0002 | slow temp=85 vdd=2.375 |
| Least differential mu, 1 to 300 GHz, input stage alone, extracted, every corner | 1.086 | 1.0863  | +0.0003 | slow temp=-20 vdd=2.625 |
| Least common-mode mu, 1 to 300 GHz, input stage alone, extracted, every corner | 1.088 | 1.0878  | -0.0002 | slow temp=85 vdd=2.375 |
| Least differential mu, 1 to 300 GHz, gain stage alone (both are this cell), extracted, every corner | 1.077 | 1.0768  | -0.0002 | fast temp=-20 vdd=2.625 |
| Least common-mode mu, 1 to 300 GHz, gain stage alone (both are this cell), extracted, every corner | 1.088 | 1.0878  | -0.0002 | slow temp=85 vdd=2.375 |
| Gain imbalance between the two halves at 140 GHz, untrimmed mismatch of HBTs, resistors and MIM capacitors | 0.875 | 1.0916 dB | +0.217 | tt sample 8 |
| Supply power at 2.5 V: core, bias reference and dividers, taken from a transient | 46.51 | 46.654 mW | +0.144 | tt |
| Model against the extracted transistors: magnitude of the Sdd21 difference at 140 GHz | 0.195 | 0.031312 dB | -0.164 | slow |
| Noise figure at 140 GHz at typical, extracted (stretch) | 6.609 | 6.6086 dB | -0.0004 | tt |
| Output 1 dB compression at 140 GHz, on the model (stretch) | -0.67 | -0.73565 dBm | -0.0656 | slow |

The rows the enable logic moves are those set by the mirror's current at slow, 2.375 V,
85 C: the switch xs1 drops the six CE devices' base currents between the iref pin and the
bias line, and its replica xs1r in Qref's base feed makes up for it. At a twelfth of xs1's
width it made up too little there (the branches at 0.910 of 2 x iref against 0.918 with
ideal switches, power bench, schematic), and the first sign-off run of this issue read the
band 13.04 dB (-0.08 dB); xs1r at 3.4 um brings the mirror within 0.2% of the ideal
switches at slow, tt and fast, and the band within 0.031 dB of its figure before. The
power row rose 0.14 mW (the logic's 50 kohm pull-up and the trickle, with en high). The
stage benches load their own lna_bias with the other two stages' four CE devices (replica
branches at the cascode node's level), so the model's stage runs see the switch's drop as
in the amplifier: model_s21 0.031 dB at slow (0.195 dB before this issue; 2.99 dB at fast
with replicas whose collectors sat at VCC, docs/failures.md 44). The imbalance row is the
draw (R29 again, above).

The mirror bench of signoff/core.toml has one replica branch, not the amplifier's six: it
reads 1.015 to 1.040 of 2 x iref, where the amplifier's branches run 0.917 at slow,
2.375 V, 85 C (the power bench; 0.918 before this issue). Not a row of the specification;
the locked rows judge the amplifier with its own mirror.

### The standby at two gmin values (R39; `make standby-gmin`)

`make standby-gmin` at commit ea6ea48 (extraction): the standby and powerup benches at
the 12 points with ngspice's gmin at 1e-12 S (its default, the benches') and at 1e-10 S.
The trickle defines each cascode node, so gmin moves nothing that matters: the largest
VCE by 12 mV at most (the power-up at slow, 2.375 V, 85 C), the standby current by
0.01 uA, the park's level not at all.

| point | gmin, S | largest VCE, states and edges, V | SOA warnings | largest VCE, power-up, V | SOA warnings | standby after the ramp, uA | en low, iref on, uA | park, vcb / VCC |
|---|---|---|---|---|---|---|---|---|
| fast, 2.375 V, -20 C | 1e-10 | 1.479 | 0 | 1.283 | 0 | 5.38 | 5.53 | 0.745 |
| fast, 2.625 V, -20 C | 1e-10 | 1.540 | 0 | 1.385 | 0 | 6.26 | 6.38 | 0.745 |
| fast, 2.375 V, 85 C | 1e-10 | 1.388 | 0 | 1.345 | 0 | 5.87 | 6.13 | 0.745 |
| fast, 2.625 V, 85 C | 1e-10 | 1.544 | 0 | 1.453 | 0 | 6.71 | 6.90 | 0.745 |
| fast, 2.375 V, -20 C | 1e-12 | 1.479 | 0 | 1.283 | 0 | 5.38 | 5.53 | 0.745 |
| fast, 2.625 V, -20 C | 1e-12 | 1.540 | 0 | 1.385 | 0 | 6.26 | 6.38 | 0.745 |
| fast, 2.375 V, 85 C | 1e-12 | 1.388 | 0 | 1.349 | 0 | 5.86 | 6.13 | 0.745 |
| fast, 2.625 V, 85 C | 1e-12 | 1.544 | 0 | 1.453 | 0 | 6.70 | 6.90 | 0.745 |
| slow, 2.375 V, -20 C | 1e-10 | 1.509 | 0 | 1.290 | 0 | 3.34 | 3.89 | 0.745 |
| slow, 2.625 V, -20 C | 1e-10 | 1.573 | 0 | 1.375 | 0 | 4.29 | 4.50 | 0.745 |
| slow, 2.375 V, 85 C | 1e-10 | 1.434 | 0 | 1.421 | 0 | 3.61 | 4.30 | 0.745 |
| slow, 2.625 V, 85 C | 1e-10 | 1.508 | 0 | 1.544 | 0 | 4.40 | 4.81 | 0.745 |
| slow, 2.375 V, -20 C | 1e-12 | 1.509 | 0 | 1.290 | 0 | 3.34 | 3.89 | 0.745 |
| slow, 2.625 V, -20 C | 1e-12 | 1.573 | 0 | 1.382 | 0 | 4.29 | 4.51 | 0.745 |
| slow, 2.375 V, 85 C | 1e-12 | 1.434 | 0 | 1.433 | 0 | 3.60 | 4.29 | 0.745 |
| slow, 2.625 V, 85 C | 1e-12 | 1.508 | 0 | 1.551 | 0 | 4.39 | 4.80 | 0.744 |
| tt, 2.375 V, -20 C | 1e-10 | 1.491 | 0 | 1.286 | 0 | 4.31 | 4.53 | 0.745 |
| tt, 2.625 V, -20 C | 1e-10 | 1.553 | 0 | 1.360 | 0 | 5.08 | 5.25 | 0.745 |
| tt, 2.375 V, 85 C | 1e-10 | 1.406 | 0 | 1.399 | 0 | 4.59 | 4.99 | 0.745 |
| tt, 2.625 V, 85 C | 1e-10 | 1.525 | 0 | 1.485 | 0 | 5.30 | 5.60 | 0.745 |
| tt, 2.375 V, -20 C | 1e-12 | 1.491 | 0 | 1.286 | 0 | 4.31 | 4.53 | 0.745 |
| tt, 2.625 V, -20 C | 1e-12 | 1.553 | 0 | 1.360 | 0 | 5.07 | 5.25 | 0.745 |
| tt, 2.375 V, 85 C | 1e-12 | 1.406 | 0 | 1.408 | 0 | 4.59 | 4.99 | 0.745 |
| tt, 2.625 V, 85 C | 1e-12 | 1.525 | 0 | 1.487 | 0 | 5.30 | 5.60 | 0.745 |

### The divider sweep on the switched divider (R38, R40; `make divider-sweep`)

`make divider-sweep` at commit ea6ea48 (extraction): the CB bases moved by dvcb from the
switched divider's tap, the top leg's switch in the ratio. The band at slow, 2.375 V, 85 C
is 13.09 dB at the tap (dvcb 0), 13.12 dB at +0.05 V and 13.05 dB at +0.10 V, 12.94 and
12.93 dB at -0.05 and +0.15 V: it falls as VCB(Q1) goes under 0.11 V or VCB(Q2) under
0.20 V. The tap stays the design point (VCB(Q1) 0.110 V, VCB(Q2) 0.254 V there). At fast, 2.625 V, -20 C VCE(Q2) is 1.179 V
at the tap.

At slow, 2.375 V, 85 C (the switched divider, ratio 0.880 at tt):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 16.61 | 12.94 | 10.00 | -19.43 | -14.50 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 0.956 | 1.196 | 0.060 | 0.305 |
| +0.00 | 16.70 | 13.09 | 9.97 | -19.42 | -14.63 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.005 | 1.147 | 0.110 | 0.254 |
| +0.05 | 16.75 | 13.12 | 9.94 | -19.41 | -14.79 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.054 | 1.097 | 0.160 | 0.204 |
| +0.10 | 16.76 | 13.05 | 9.92 | -19.42 | -14.97 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.103 | 1.048 | 0.210 | 0.154 |
| +0.15 | 16.74 | 12.93 | 9.91 | -19.44 | -15.19 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.153 | 0.998 | 0.260 | 0.103 |
| +0.20 | 16.68 | 12.75 | 9.90 | -19.47 | -15.44 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.202 | 0.949 | 0.310 | 0.053 |
| +0.25 | 16.55 | 12.49 | 9.90 | -19.52 | -15.74 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.251 | 0.899 | 0.360 | 0.002 |

At fast, 2.625 V, -20 C (the switched divider):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 28.25 | 17.40 | 4.67 | -7.57 | -3.12 | 1.097 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.321 | 1.229 | 0.425 | 0.332 |
| +0.00 | 28.38 | 17.51 | 4.66 | -7.54 | -3.13 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.370 | 1.179 | 0.474 | 0.282 |
| +0.05 | 28.52 | 17.64 | 4.66 | -7.52 | -3.15 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.419 | 1.130 | 0.523 | 0.231 |
| +0.10 | 28.68 | 17.77 | 4.65 | -7.50 | -3.17 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.468 | 1.081 | 0.572 | 0.181 |
| +0.15 | 28.85 | 17.91 | 4.64 | -7.47 | -3.20 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.516 | 1.031 | 0.621 | 0.131 |
| +0.20 | 29.03 | 18.07 | 4.63 | -7.45 | -3.22 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.565 | 0.982 | 0.670 | 0.081 |
| +0.25 | 29.24 | 18.25 | 4.62 | -7.43 | -3.25 | 1.099 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.613 | 0.933 | 0.718 | 0.030 |

## The crossings of process and passives (issues 28 to 30)

| issue | finding | test or run that shows it | status |
|---|---|---|---|
| 28 | band collapses at slow HBTs with MIMs at bcs | corners slow_rcbcs, fast_rcwcs in signoff/hogdband.toml; cause run and three attempts (`make crossing-attempts`, docs/attempts/crossing_*.md), none kept; s21_band, s21_140, nf_140 on signoff/pending | open (recorded) |
| 29 | work detector holds the dividers at the mid level at ss, rhigh bcs, cold | row cb_tap at the 20 points; xmdw 8 um in one finger (imbalance draw kept); standby bench: release_ns, largest VCE; docs/failures.md 47 | closed |
| 30 | power-up with iref present during the ramp | README (Interface) and datasheet (Enable and standby): turn iref on once the supply is within its range | closed |

## The budget (R17; `make budget`)

Before: the drawn-true core (commit 42e4c76, the command bench of this issue run on it).

Budget at 140 GHz at slow, 2.375 V, 85.0 C (extraction; `make budget`, hogdband/budget.py). dB.

| stage | core MAG (MSG where k < 1) | stage MAG | in-chain gain | core less stage |
|---|---|---|---|---|
| 1, input | 11.85 (MAG) | 5.17 | 4.50 | 6.68 |
| 2, gain | 11.85 (MAG) | 6.62 | 6.55 | 5.23 |
| 3, gain | 11.85 (MAG) | 6.62 | 5.51 | 5.23 |

Whole amplifier Sdd21: 16.40 dB; the cascade of the stages' own runs: 16.56 dB.

| element made ideal alone | Sdd21 change, dB |
|---|---|
| every line lossless | +14.29 |
| stage 1's series input lines lossless | +0.93 |
| stage 1's collector shunt lines lossless | +4.75 |
| the gain stages' collector shunt lines lossless (stages 2 and 3) | +8.23 |
| every port shunt out (input port, each stage's output) | +0.73 |
| the gain stages' collector loads out | +0.78 |
| the gain stages' CB loops (link and strip) lossless | +0.16 |
| the gain stages' strips out (strip = 0, the drawn loop kept) | -1.05 |

Collector node c_p, extracted wiring capacitance per half: input core 2.28 fF, gain core 2.49 fF.
Budget at 140 GHz at fast, 2.625 V, -20.0 C (extraction; `make budget`, hogdband/budget.py). dB.

| stage | core MAG (MSG where k < 1) | stage MAG | in-chain gain | core less stage |
|---|---|---|---|---|
| 1, input | 24.89 (MSG) | 16.47 | 12.17 | 8.42 |
| 2, gain | 24.35 (MSG) | 17.67 | 8.98 | 6.69 |
| 3, gain | 24.35 (MSG) | 17.67 | 7.22 | 6.69 |

Whole amplifier Sdd21: 28.32 dB; the cascade of the stages' own runs: 28.38 dB.

| element made ideal alone | Sdd21 change, dB |
|---|---|
| every line lossless | +3.16 |
| stage 1's series input lines lossless | +0.49 |
| stage 1's collector shunt lines lossless | +0.71 |
| the gain stages' collector shunt lines lossless (stages 2 and 3) | +1.97 |
| every port shunt out (input port, each stage's output) | +0.34 |
| the gain stages' collector loads out | -0.49 |
| the gain stages' CB loops (link and strip) lossless | -0.06 |
| the gain stages' strips out (strip = 0, the drawn loop kept) | -0.41 |

Collector node c_p, extracted wiring capacitance per half: input core 2.28 fF, gain core 2.49 fF.

At this design point:

Budget at 140 GHz at slow, 2.375 V, 85.0 C (extraction; `make budget`, hogdband/budget.py). dB.

| stage | core MAG (MSG where k < 1) | stage MAG | in-chain gain | core less stage |
|---|---|---|---|---|
| 1, input | 11.89 (MAG) | 5.45 | 4.79 | 6.44 |
| 2, gain | 11.89 (MAG) | 6.74 | 6.72 | 5.16 |
| 3, gain | 11.89 (MAG) | 6.74 | 5.40 | 5.16 |

Whole amplifier Sdd21: 16.71 dB; the cascade of the stages' own runs: 16.91 dB.

| element made ideal alone | Sdd21 change, dB |
|---|---|
| every line lossless | +14.05 |
| stage 1's series input lines lossless | +0.80 |
| stage 1's collector shunt lines lossless | +5.08 |
| the gain stages' collector shunt lines lossless (stages 2 and 3) | +7.82 |
| every port shunt out (input port, each stage's output) | +0.73 |
| the gain stages' collector loads out | +0.68 |
| the gain stages' CB loops (link and strip) lossless | +0.15 |
| the gain stages' strips out (strip = 0, the drawn loop kept) | -1.06 |

Collector node c_p, extracted wiring capacitance per half: input core 2.03 fF, gain core 2.09 fF.
Budget at 140 GHz at fast, 2.625 V, -20.0 C (extraction; `make budget`, hogdband/budget.py). dB.

| stage | core MAG (MSG where k < 1) | stage MAG | in-chain gain | core less stage |
|---|---|---|---|---|
| 1, input | 24.89 (MSG) | 16.67 | 12.63 | 8.21 |
| 2, gain | 24.32 (MSG) | 17.62 | 9.23 | 6.70 |
| 3, gain | 24.32 (MSG) | 17.62 | 6.54 | 6.70 |

Whole amplifier Sdd21: 28.34 dB; the cascade of the stages' own runs: 28.40 dB.

| element made ideal alone | Sdd21 change, dB |
|---|---|
| every line lossless | +3.05 |
| stage 1's series input lines lossless | +0.41 |
| stage 1's collector shunt lines lossless | +0.85 |
| the gain stages' collector shunt lines lossless (stages 2 and 3) | +1.80 |
| every port shunt out (input port, each stage's output) | +0.36 |
| the gain stages' collector loads out | -0.53 |
| the gain stages' CB loops (link and strip) lossless | -0.05 |
| the gain stages' strips out (strip = 0, the drawn loop kept) | -0.38 |

Collector node c_p, extracted wiring capacitance per half: input core 2.03 fF, gain core 2.09 fF.

## The divider sweep (R27; `make divider-sweep`)

dvcb is added to the divider's tap at every stage's CB bases. Before: the drawn-true core
with its 0.84 VCC divider (the sweep run on it).

At slow, 2.375 V, 85 C (0.84 VCC, drawn-true core):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 16.18 | 12.53 | 10.33 | -20.14 | -14.27 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 0.854 | 1.294 | -0.045 | 0.403 |
| +0.00 | 16.40 | 12.76 | 10.27 | -20.02 | -14.33 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 0.903 | 1.245 | 0.005 | 0.353 |
| +0.05 | 16.54 | 12.87 | 10.23 | -19.93 | -14.40 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 0.952 | 1.196 | 0.055 | 0.302 |
| +0.10 | 16.63 | 12.91 | 10.19 | -19.86 | -14.49 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 1.001 | 1.146 | 0.105 | 0.252 |
| +0.15 | 16.68 | 12.89 | 10.17 | -19.81 | -14.59 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 1.050 | 1.097 | 0.155 | 0.201 |
| +0.20 | 16.70 | 12.82 | 10.15 | -19.78 | -14.70 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 1.099 | 1.047 | 0.204 | 0.151 |
| +0.25 | 16.67 | 12.70 | 10.13 | -19.76 | -14.83 | 1.088 | 1.088 | 1.087 | 1.088 | 1.088 | 1.088 | 1.087 | 1.149 | 0.998 | 0.254 | 0.100 |

At fast, 2.625 V, -20 C (0.84 VCC, drawn-true core):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 28.20 | 17.37 | 4.91 | -7.57 | -3.39 | 1.096 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.207 | 1.342 | 0.310 | 0.446 |
| +0.00 | 28.32 | 17.48 | 4.91 | -7.55 | -3.40 | 1.096 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.256 | 1.293 | 0.359 | 0.396 |
| +0.05 | 28.45 | 17.59 | 4.90 | -7.52 | -3.42 | 1.096 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.305 | 1.244 | 0.408 | 0.346 |
| +0.10 | 28.57 | 17.70 | 4.89 | -7.50 | -3.44 | 1.096 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.354 | 1.194 | 0.457 | 0.296 |
| +0.15 | 28.71 | 17.82 | 4.89 | -7.48 | -3.46 | 1.096 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.403 | 1.145 | 0.506 | 0.245 |
| +0.20 | 28.85 | 17.94 | 4.88 | -7.46 | -3.48 | 1.097 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.452 | 1.095 | 0.555 | 0.195 |
| +0.25 | 29.01 | 18.08 | 4.87 | -7.44 | -3.51 | 1.097 | 1.106 | 1.095 | 1.106 | 1.076 | 1.097 | 1.076 | 1.500 | 1.046 | 0.604 | 0.145 |

At the design point (0.88 VCC), `make divider-sweep` recorded in commit a89077d, before the enable
switches (the divider's foot switch was added after; no run of the sweep since):

At slow, 2.375 V, 85 C (0.88 VCC, the design point before the enable switches, recorded in commit a89077d):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 16.63 | 12.97 | 9.99 | -19.43 | -14.52 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 0.966 | 1.185 | 0.072 | 0.294 |
| +0.00 | 16.71 | 13.12 | 9.96 | -19.42 | -14.66 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.016 | 1.136 | 0.121 | 0.243 |
| +0.05 | 16.76 | 13.11 | 9.94 | -19.41 | -14.83 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.065 | 1.086 | 0.171 | 0.193 |
| +0.10 | 16.77 | 13.03 | 9.92 | -19.42 | -15.02 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.114 | 1.037 | 0.221 | 0.143 |
| +0.15 | 16.74 | 12.90 | 9.91 | -19.44 | -15.24 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.163 | 0.987 | 0.270 | 0.092 |
| +0.20 | 16.66 | 12.71 | 9.90 | -19.47 | -15.51 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.212 | 0.938 | 0.320 | 0.042 |
| +0.25 | 16.53 | 12.43 | 9.90 | -19.53 | -15.82 | 1.088 | 1.088 | 1.087 | 1.088 | 1.087 | 1.088 | 1.087 | 1.261 | 0.889 | 0.370 | -0.009 |

At fast, 2.625 V, -20 C (0.88 VCC, the design point before the enable switches, recorded in commit a89077d):
| dvcb V | s21_140 | band | nf_140 | s11 | s22 | mu_dd_ch | mu_cc_ch | mu_dd_in | mu_cc_in | mu_dd_g | mu_cc_g | mu_least | vce_q1_min | vce_q2_max | vcb_q1_min | vcb_q2_min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.05 | 28.21 | 17.36 | 4.67 | -7.57 | -3.11 | 1.097 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.311 | 1.239 | 0.415 | 0.342 |
| +0.00 | 28.34 | 17.48 | 4.67 | -7.55 | -3.13 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.360 | 1.190 | 0.464 | 0.292 |
| +0.05 | 28.48 | 17.60 | 4.66 | -7.52 | -3.15 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.409 | 1.140 | 0.513 | 0.242 |
| +0.10 | 28.63 | 17.73 | 4.65 | -7.50 | -3.17 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.458 | 1.091 | 0.562 | 0.191 |
| +0.15 | 28.79 | 17.87 | 4.64 | -7.48 | -3.19 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.506 | 1.041 | 0.611 | 0.141 |
| +0.20 | 28.97 | 18.02 | 4.64 | -7.45 | -3.22 | 1.098 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.555 | 0.992 | 0.660 | 0.091 |
| +0.25 | 29.17 | 18.19 | 4.63 | -7.43 | -3.24 | 1.099 | 1.106 | 1.095 | 1.106 | 1.077 | 1.099 | 1.077 | 1.604 | 0.943 | 0.709 | 0.041 |

## The output bound (R18; `make output-bound`)

The best any lossless network after stage 3 can do for Sdd22 at 140 GHz at once over the
12 points, on the sparam bench's Touchstones, as hogdband/output_bound.py prints it. At
this design point:

```
# Sdd22 at 140 GHz at 12 points (build/signoff/output_bound), now and behind the best lossless output network (centre a = -0.3035-0.2517j)
# point                              now dB  behind dB
# fast_temp_-20.0_vdd_2.375           -3.17      -7.50
# fast_temp_-20.0_vdd_2.625           -3.13      -7.37
# fast_temp_85.0_vdd_2.375            -4.94     -13.09
# fast_temp_85.0_vdd_2.625            -4.85     -12.75
# slow_temp_-20.0_vdd_2.375           -8.27      -7.40
# slow_temp_-20.0_vdd_2.625           -8.12      -7.47
# slow_temp_85.0_vdd_2.375           -14.66      -7.37
# slow_temp_85.0_vdd_2.625           -14.33      -7.48
# tt_temp_-20.0_vdd_2.375             -5.10      -9.71
# tt_temp_-20.0_vdd_2.625             -5.02      -9.74
# tt_temp_85.0_vdd_2.375              -8.67     -10.94
# tt_temp_85.0_vdd_2.625              -8.45     -11.19
s22_now_worst_db = -3.13023
s22_bound_db = -7.36827
```

On the drawn-true core (the sparam bench's 12 Touchstones, run on it at the start of this issue): s22_bound_db = -7.49278 (its worst point -3.40 dB).
The bound's network (20 fF at each output pin, a 45 pH line from stage 3's output) was
built and run at the 12 points: docs/failures.md, 16.

## CI time (R31)

The drawn-true core's CI on a clean clone: 43 min 45 s on 8 cores, 2253 s of it the four
faults. This design point's CI, `.ci/run` on a clean clone of main beside the project with an
empty HOME (commit fd892f9): 8 min 26 s on 8 cores, exit 0; pytest 234 passed;
hogdband SIGNOFF OPEN (spec 243 s, the four faults 212 s), core SIGNOFF PASS.

## The standby mode (R26; `make wake-sens`, `make wake-tone`)

The enable pin en switches each divider's foot (sg13_hv_nmos, w 10 um in two fingers,
l 0.45 um, about 177 ohm at tt, 27 C against the divider's 9.9 kohm lower leg, which was
shortened by as much). With en tied to the supply (every bench but the standby bench),
the locked rows read as before in the sign-off run: s21_140 16.71 dB, the band 13.12 dB,
nf_140 9.96 dB, s11_140 -7.55 dB, s22_140 -3.13 dB, least mu 1.077 (gain stage dd), power
46.51 mW; the imbalance row is the exception above (R29: another draw, not another
design).

The standby bench at the 12 points (sign-off run): standby current 0.055 to 0.096 uA;
wake-up 3.51 to 6.17 ns; en at VCC/2 with iref on draws what the amplifier draws on (12.2
to 24.7 mA, stage 1's vcb 5 to 13 mV up: the switches part on), with iref at 0 570 to 787 uA (the
dividers); en at 0 V with iref on 11.9 to 24.9 mA (the CE devices run from the mirror,
the CB bases at VCC): neither is a standby. The datasheet (Interface, Enable and
standby) has the table.

The wake-up's time constants, each resistor and capacitor of the leaf cells doubled in
turn (schematic, tt; the rest of the table changes the wake-up by under 0.2 ns):

Wake-up with each element doubled, at tt, 2.5 V, 27.0 C (schematic; `make wake-sens`, hogdband/wakesens.py, benches/standby.sp). Nominal: 4.59 ns, last to settle s3p.

| element doubled | wake-up, ns | change, ns | last to settle |
|---|---|---|---|
| lna_gain xcip/xcin (cap_cmim w=14u l=14u) | 8.43 | +3.84 | s2p |
| lna_gain xrbp/xrbn (rppd w=0.5u l=3.665u) | 6.72 | +2.14 | s2p |
| lna_input xrsop/xrson (rppd w=0.5u l=1.87u) | 5.34 | +0.76 | s2p |
| lna_gain xrsop/xrson (rppd w=0.5u l=1.87u) | 5.34 | +0.75 | s3p |
| lna_cbdiv xrt (rppd w=0.5u l=2.39u) | 5.31 | +0.72 | vcb3 |
| lna_bias xcd (cap_cmim w=20u l=20u) | 4.93 | +0.34 | s2p |
| lna_gain xcup/xcun (cap_cmim w=14u l=14u) | 4.84 | +0.26 | vcb3 |
| lna_input xcip/xcin (cap_cmim w=8u l=15u) | 4.80 | +0.21 | s3p |
| ... (the other 23 elements) | | -0.19 to +0.07 | |

The gain stages' input block (300 fF between the previous stage's output and the CE
base) charges through the 2 kohm base feed and, on its other plate, the previous stage's
1.1 kohm output shunt: about 3.1 kohm x 0.3 pF, 0.9 ns, and a 10% current step needs the
base within about 2.5 mV of its final VBE, several time constants. The mode fault ten
times that block (gain_block_ten_times, tests/faults): wakeup 29.8 to 49.2 ns at the 12
points in the fault run of the sign-off. Self-heating off in the model (selft = 0 on
every npn13G2): wake-up 4.46 ns against 4.59 ns; the furthest branch 10 ns after en rises
0.13% from settled against 0.73% with it: the thermal pole (npn13G2 Nx = 2: rth about
6.1 kohm, cth about 0.83 pF in the kit's model card, about 5 ns) moves the currents under
1% after the electrical wake-up (the mirror's own device heats too; the two were not
separated).

The tone run (`make wake-tone`, benches/wake_tone.sp, hogdband/waketone.py; extraction,
tt, 2.5 V, 27 C; a -40 dBm 140 GHz tone from t = 0, en and iref rising at 25 ns): Sdd21
within 1 dB of its settled value 4.04 ns after en rises, within 0.5 dB 4.48 ns; it
overshoots by about 0.27 dB near 8 ns and settles with a tail of about 12 ns. The settled
gain, 27.59 dB, reads 0.17 dB over the sparam bench's 27.42 dB there: 0.13 dB is the
trapezoidal rule's frequency warp at 64 steps a cycle (runs at 32, 64 and 128 steps a
cycle: 28.11, 27.75, 27.64 dB at 15 ns), 0.03 dB the tail left at 35 ns; the settle times
moved under 15 ps between those runs. Run time 9 min 10 s on one thread.

The kit's resistor model (r3_cmc) prints "voltage is greater than specified by vmax" for
resistors at the start of many transient runs; the same warnings are in the previous
design's CI runs (38 run logs), so they do not come from the switch. Not looked into
further.

## Gain set by iref and the views (issue 14)

The gain against iref at tt, 2.5 V, 27 C (`make iref-steps`: the model bench and the power
bench with ireffac 0.25, 0.5, 0.75, 1; extraction for Sdd21, NF and power, model for OP1dB):
Sdd21 at 140 GHz 8.59, 19.99, 24.73, 27.42 dB; NF 9.59, 7.21, 6.74, 6.61 dB; OP1dB -13.74,
-6.77, -1.84, 0.57 dBm; supply power 13.15, 24.46, 35.58, 46.51 mW. The model's Rapp fit
misfits its stages' transients by up to 0.68 dB at 0.25 (0.11 dB at the law's step): the
OP1dB of the lower steps is the looser figure, and no run of the whole amplifier's own
transient was made at those steps (`make model-check` runs the law's step only).

No bias state oscillates (the project's rows bias_mu_fast_cold and bias_mu_slow_hot, the
bias_steps bench, hogdband/biassteps.py: mu dd and cc of the chain and each stage alone,
1 to 300 GHz, at every step): least 1.077 at fast, 2.625 V, -20 C (the gain stage dd at the
law's step; 1.102, 1.089, 1.081 at 0.25, 0.5, 0.75) and 1.087 at slow, 2.375 V, 85 C, in
the sign-off run. The other ten points were not run with the steps; the locked mu rows
hold the law's step there.

The LEF abstracts (layout/lef.py, run by `make layout`): core.toml's lef check passes 12 of
12 items (size, pins on their nets, all metal under a PIN or OBS, the four cells) in the
sign-off run. The check was seen to fail on a hand-edited abstract with an OBS rectangle
dropped and a pin moved off its metal (the helper's run). tests/test_lef.py tests the
script's own refusals (a missing GDS, an unlabelled port, a label on no metal, no file
written when any cell fails), not what the lef check judges.


## The output match's record (issue 22, R33; `make output-search`, `make s22-attempts`)

s22_140 is out of reach on this design (the lock's out_of_reach), and its four records are
docs/attempts/s22_140_1.md, s22_140_2.md, s22_140_3.md (the three attempts, each a patch
applied to a clone of the repository and the sparam bench at the 12 points: `make
s22-attempt-1` to `-3`, or `make s22-attempts`) and docs/attempts/s22_140_analysis.md (the
bound, its least cost and the output search). The three attempts were rerun on this design
and reproduce the figures docs/failures.md, 16 quoted for them (each record has both).

The output search below (hogdband/output_search.py) is the design run that R33 asks for:
the lossless bound's least cost at the point where Sdd21 at 140 GHz is least, and every
ladder of one to four elements after the output pins (series and shunt L, C, R, line
sections of 40 to 90 ohm; drawable values; lines and inductors at the corner's qline, MIMs
at Q 30 and the corner's MIM, resistors at the corner's sheet resistance), on each point's
Touchstone over 132 to 148 GHz, cascaded in ABCD onto the differential mode with the
amplifier's Sdd12 kept. The review's own search (403 ladders) found a best least margin of
-0.68 dB, and -0.47 dB with the added lines at Q 25; this one enumerates more ladders and
refines each, so it reaches a little further, and still none meets all three rows.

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

## Gain set by iref at three corners (issue 22, R34; `make iref-steps`)

The bias steps at tt, 2.5 V, 27 C, slow, 2.375 V, 85 C and fast, 2.625 V, -20 C (design
review R34), extraction: the table and the sentence below are what `make iref-steps`
(hogdband/irefsteps.py) printed at commit ea6ea48 from build/signoff/iref_steps.tt, .slow
and .fast (the sparam, noise and power benches at ireffac 0.25, 0.5, 0.75, 1, each corner at
its own supply and temperature), pasted here:

| point | iref / law | iref | Sdd21 at 140 GHz | band's least, 132 to 148 GHz | Sdd21 at 140 GHz less the band's least | peak, 100 to 200 GHz | its 3 dB width | Sdd11 at 140 GHz | NF at 140 GHz | supply power |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 2.5 V, 27 C | 0.25 | 0.350 mA | 7.66 dB | -1.92 dB | 9.58 dB | 13.41 dB at 147.5 GHz | 10.4 GHz | -11.27 dB | 9.92 dB | 14.85 mW |
| tt, 2.5 V, 27 C | 0.5 | 0.700 mA | 20.02 dB | 10.00 dB | 10.02 dB | 25.09 dB at 146.5 GHz | 9.8 GHz | -11.18 dB | 7.21 dB | 24.63 mW |
| tt, 2.5 V, 27 C | 0.75 | 1.050 mA | 24.75 dB | 14.63 dB | 10.12 dB | 29.51 dB at 146 GHz | 9.6 GHz | -11.06 dB | 6.74 dB | 35.70 mW |
| tt, 2.5 V, 27 C | 1 | 1.400 mA | 27.44 dB | 17.29 dB | 10.14 dB | 31.92 dB at 146 GHz | 9.5 GHz | -10.96 dB | 6.61 dB | 46.65 mW |
| slow, 2.375 V, 85 C | 0.25 | 0.498 mA | 1.54 dB | -3.15 dB | 4.69 dB | 1.77 dB at 142 GHz | 15.1 GHz | -19.00 dB | 13.70 dB | 17.55 mW |
| slow, 2.375 V, 85 C | 0.5 | 0.997 mA | 11.53 dB | 7.29 dB | 4.24 dB | 11.57 dB at 141 GHz | 14.6 GHz | -20.88 dB | 10.52 dB | 30.81 mW |
| slow, 2.375 V, 85 C | 0.75 | 1.495 mA | 15.07 dB | 11.13 dB | 3.94 dB | 15.08 dB at 140.5 GHz | 14.5 GHz | -20.27 dB | 10.00 dB | 44.86 mW |
| slow, 2.375 V, 85 C | 1 | 1.993 mA | 16.70 dB | 13.09 dB | 3.61 dB | 16.70 dB at 140 GHz | 14.4 GHz | -19.42 dB | 9.97 dB | 58.52 mW |
| fast, 2.625 V, -20 C | 0.25 | 0.249 mA | 5.74 dB | -4.61 dB | 10.35 dB | 23.16 dB at 153 GHz | 7.3 GHz | -7.43 dB | 8.72 dB | 13.16 mW |
| fast, 2.625 V, -20 C | 0.5 | 0.498 mA | 19.68 dB | 8.95 dB | 10.73 dB | 37.25 dB at 152 GHz | 6.4 GHz | -7.38 dB | 5.42 dB | 19.98 mW |
| fast, 2.625 V, -20 C | 0.75 | 0.747 mA | 25.17 dB | 14.35 dB | 10.82 dB | 42.63 dB at 151.5 GHz | 6.2 GHz | -7.47 dB | 4.87 dB | 28.68 mW |
| fast, 2.625 V, -20 C | 1 | 0.996 mA | 28.38 dB | 17.51 dB | 10.87 dB | 45.62 dB at 151.5 GHz | 6.1 GHz | -7.54 dB | 4.66 dB | 37.34 mW |

Gain set by iref is offered at no step: none of them, the law's own included, keeps the band's least (132 to 148 GHz) within 3 dB of Sdd21 at 140 GHz at every one of 3 points (tt, 2.5 V, 27 C; slow, 2.375 V, 85 C; fast, 2.625 V, -20 C) (Sdd21 at 140 GHz less the band's least: tt, 2.5 V, 27 C 9.58 to 10.14 dB; slow, 2.375 V, 85 C 3.61 to 4.69 dB; fast, 2.625 V, -20 C 10.35 to 10.87 dB).

The rule that R34 set for the datasheet (the band's least within 3 dB of Sdd21 at 140 GHz
at all three corners) offers no step: the law's own step misses it by 0.61 dB at slow hot,
7.14 dB at tt and 7.87 dB at fast cold, where the response peaks above the band (146 GHz at
tt, 151.5 GHz at fast cold) and the band's least is at its low edge. The datasheet
(hogdband/datasheet.py, its "gain set by iref" section) takes the table and the sentence
from the run, so it says so; whether the rule should instead bound how far a step moves
that spread from the law's own (which every step here keeps within 1.2 dB) is left open.

The same run at commit 85a974f, before the enable logic, read at 0.25 x iref Sdd21 8.59,
2.02 and 6.83 dB at 140 GHz (tt, slow hot, fast cold) and 13.15, 16.25 and 10.86 mW; the
other steps agree with the table above within 0.1 dB and 0.3 mW. At 0.25 x iref the work
detector in lna_bias (xmdw, 6 um) does not see the bias line as working, so the dividers
stay in their mid state: VCB(Q1) 0.19, 0.12, 0.24 V and VCB(Q2) 0.62, 0.59, 0.66 V there
(the sparam bench's headroom figures), 0.5 to 1.1 dB less gain and 1.3 to 2.3 mW more
power. The detector was made smaller to see iref fall within 1 to 2 ns (docs/failures.md,
39); a threshold that also passes 0.25 x iref was not searched. The datasheet says so. The
model bench's OP1dB at each step is not run by `make iref-steps`; the model's OP1dB at the
law is in the datasheet's model table.
