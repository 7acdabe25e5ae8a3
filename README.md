# hogdband

hogdband is a 140 GHz low-noise amplifier IP for IHP SG13G2, for the receive channel of a
D-band backhaul radio. It sits between an on-chip differential 100 ohm antenna feed and a
mixer with a 100 ohm differential input. It has three pseudo-differential cascode stages:
a noise-matched input stage, then two gain-enhanced stages (one cell), each with a small
feedback inductor Lfb at every common-base base. A half-size current mirror biases the
stages, and resistive dividers feed the common-base bases. Supply 2.5 V (2.375 to
2.625 V), -20 to 85 C.

The four leaf cells are drawn (layout/draw.py) and pass DRC, LVS and extraction
(`signoff run signoff/core.toml`). Every locked row is judged on the extracted core
(capacitance only) with the stage levels' lumped lines and strips and the inductances of
the core's cuts put back. One row is still missed: the output match at the fast and
cold points, which this design point gives up for the gain, the band and the noise at
slow, 85 C ("Design point" below); it is on signoff/pending with its figures. The gain
imbalance under mismatch is met at the specification's 30 samples since the enable
switches were added, by another draw of the same seeds, not by a change to the HBTs: at
120 samples 4 are over 1 dB ("Design point" below).

```
            VCC ── rail: 30 pH + 0.2 ohm per segment, 2 pF at the pad
               │                    │ R1, Rcm-C1          │ R1, Rcm-C1
 in_p ─┬──[ stage 1: input  ]──[ stage 2: gain     ]──[ stage 3: gain     ]──┬─ out_p
 in_n ─┘  [ cascode Nx=2    ]  [ cascode Nx=2      ]  [ (the same cell)   ]  └─ out_n
          [ noise-matched   ]  [ Lfb 11.34 pH:     ]  [                   ]
          [ loop 2.14 pH,   ]  [ loop 2.14 + strip ]  [                   ]
          [ no strip        ]  [ 9.2; 4 kohm loads ]  [                   ]
               │ CE bases: 2 kohm each from the bias line (iref pin)
          [ lna_bias: half-size mirror, 4 kohm ] <── iref 1.4 mA (T/300.15 K)^2
          [ lna_cbdiv x3: divider 0.88 VCC, a 400 ohm feed to each of the core's 300 fF units ]
```

One network joins each collector to the next base: a shunt line to vloc (the
differential AC ground) and a small series MIM, into the next stage's 300 fF input block,
drawn in the next core at its CE base. Rcm (20 ohm in series with C1) damps the common
mode at vloc. Each CB base has its 300 fF unit beside it in the core; a Metal1 ground
plane lies under the emitter and base paths and beside every bypass plate, and never
under Q2's collector, the load resistors or the series MIM.

Cuts (architecture, "Cells and files"): capacitance-only extraction makes drawn metal
one ideal net, so every inductance that a stage level puts back sits at a cut, two
labelled pieces of the core joined on the stage level through the inductance of the
link between them. The cuts of each half are the CB base to its unit, the unit's ground
plate to the plane, the CE emitter to its bypass plate, the plate to the plane and the
cascode node (Q1's collector to Q2's emitter); C1's plate to the plane is one for both
halves. Their values are
what `make inductances` computes from the drawing (layout/draw.py exports
each link to build/gds/links.json; hogdband/inductance.py: microstrip over the plane
through scikit-rf's MLine, Hoer and Love's bar where no plane is close, via stacks from
the kit's layer heights) into cells/cuts.spice; tests/test_cuts.py fails when the cells
and the drawing differ by more than 10%, or when the two ends of a cut are one net in
the extraction. The drawn loop at each CB base is the first two in series; docs/runs.md has
every value with its segments.

## Design point

The figures here are from the sign-off run (`signoff run signoff/hogdband.toml`,
extraction) unless a design run is named; docs/review.md has each run's tables.

What the design point is, against the drawn-true core before it:
- The CB bases' divider at 0.88 VCC (was 0.84), from the recorded divider sweep at slow,
  2.375 V, 85 C and fast, 2.625 V, -20 C (`make divider-sweep`, design review R27). At
  0.84 the CE device Q1 ran at VCB 0.005 V at slow, 85 C, at the edge of saturation at its
  peak-fT current; raising the bases gains band until the CB device Q2 nears saturation
  (the band's plateau lies 0.075 to 0.14 V up, and falls once VCB(Q2) drops under about
  0.2 V), and lowers VCE(Q2) (1.21 V largest, kit 1.6 V). The headroom rows bound VCB of
  Q1 (>= 0.08 V) and Q2 (>= 0.20 V) at the 12 points: least 0.121 and 0.221 V.
- The mirror centred: Qref's emitter units about 19 ohm (from 20), because the raised CB
  bases took the branches 5.7% over 2 x iref at fast through Q1's Early effect
  (docs/failures.md, 27); the reference law is unchanged.
- Less capacitance on the collector node (design review R17, R23): the series MIM turned
  (its TopMetal1 plate on the output, no TopMetal1 feed on the collector), the collector's
  via stack reduced, the load resistor beside the riser: 2.49 to 2.09 fF a half in the
  gain core, 2.28 to 2.03 fF in the input core (extracted).
- The input network: a 180 fF block (8 x 15 um) and a 72 pH line at 70 ohm, in place of
  60 fF and 73 pH at 60 ohm: less line for the same match, and the line's own capacitance
  27% less. A shunt element at the input was tried and only moved along the trade
  between NF and Sdd11 (docs/failures.md, 17).
- The collector lines re-centred together: the input stage's at 51.3 pH, a little under
  the gain stages' 51.9 pH, which puts the input stage's own gain nearer 140 GHz at slow,
  85 C, where the noise figure is judged.

The trade: every missed row of the drawn-true core lay at slow, 2.375 V, 85 C (gain, band,
noise) except the output match, which misses at the fast and cold points. This design
point meets s21_140 (16.71 dB least, target 16.5), the band (13.12 dB, limit 13; the
budget's 13.3 dB target is not reached), the noise figure (9.96 dB), Sdd11 (-7.55 dB at
fast, 2.625 V, -20 C) and every mu row, and gives up Sdd22 (-3.13 dB at fast, 2.625 V,
-20 C; six of 12 points outside -7 dB). The output match has a bound: the best lossless
network after stage 3 reaches -7.37 dB over the 12 points (`make output-bound`), and only
by moving slow, 85 C from -14.66 to -7.37 dB. Built and run, a network for that bound (20 fF
at each output pin, a 45 pH line from stage 3) met Sdd22 at -7.51 dB and took s21_140 to
15.68 dB and the band to 11.06 dB at slow, 85 C: two rows lost for one. The 4 kohm
collector loads stay: at 2 kohm Sdd22 reached -5.09 dB at best while the band fell to
11.43 dB; without them the output match is worse still (design review R18). So the design
point meets the most rows at every point, and the output match is the row it spends.

The imbalance was the other missed row at this design point (1.42 dB worst of 30 samples,
3 over 1 dB, signed RMS 0.57 dB): stage 1, whose two-emitter input device the specification
fixes, carries 60% of its variance, and splitting the gain stages into half cascodes
(0.52 dB RMS, 2 over) lost the band (docs/failures.md, 18). With the enable switches the
30 seeded samples draw other numbers for the HBTs (each switch draws its own mismatch
first): 0.87 dB worst, none over, signed RMS 0.47 dB, and the row is met. Nothing in the
HBTs or their networks changed; at 120 samples (a design run) 4 are over 1 dB with the
switches and 12 without them (docs/failures.md, 18 and 33; docs/review.md, R29).

## Interface

- Ports: in_p, in_n, out_p, out_n (100 ohm differential each side), vcc, iref, en, gnd
  (subcircuit `hogdband in_p in_n out_p out_n vcc iref en gnd`).
- Enable: en is a MOS gate (the sg13_hv_nmos switch at the foot of each stage's divider).
  en at VCC: on; en at 0 V with iref at 0: standby, every branch off, the dividers
  included. en does not switch iref: the user's bias block turns the reference off with
  en. Tie en to vcc for an amplifier that is always on. The project's rows standby_current
  (at most 10 uA) and wakeup (at most 10 ns from en and iref rising to every branch within
  10% and every vcb within 1%) are judged at the 12 points (benches/standby.sp). en at
  VCC/2, and en at 0 V with iref on, are measured states, not standby: the datasheet
  (Interface, Enable and standby) gives their supply current, the HBTs' thermal drift after
  the wake-up, and the time for the gain to come within 1 dB (`make wake-tone`).
- Bias: a current into iref by the law iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4 and
  2.0 mA at -20, 27 and 85 C). This is the interface's requirement; every bench uses it.
  The datasheet (Interface) gives Sdd21 at 140 GHz with iref 10% off its law (`make
  iref-sens`): at slow, 2.375 V, 85 C a reference 10% low takes the gain towards the
  16 dB row, so the law must hold within a few percent there.
- Supply power: the datasheet (Supply power) gives it at the 12 points (`make
  power-corners`); the bias law doubles the current from -20 to 85 C. The power row
  bounds typical only (results below).

## Results

Every figure names its run and its source: extraction, or the model (hogdband/model.py
on the stages' own extracted runs at the same corner; the model bench). "Extraction" is
the drawn core (capacitance only) with the stage levels' lumped elements put back. The
networks are tuned on the extraction: the hand-written leaf cells alone (`signoff sim
... --schematic`) lack the wiring capacitance, sit higher in frequency and read lower at
slow, 85 C; simulate the extraction.

Worst: the worst of the row's points, the 12 points being tt, slow and fast at 2.375 and
2.625 V and -20 and 85 C. Typical: tt, 2.5 V, 27 C. docs/datasheet.md has the same rows
with each one's run, the gain mask, the power at the 12 points and the curves. The table
below is written by `make datasheet` from the last whole sign-off run.

<!-- results: generated by `make datasheet` (hogdband/datasheet.py) from the sign-off run; edit the generator -->
From `signoff run signoff/hogdband.toml`, whose last line was **SIGNOFF OPEN**; extraction, except the model's rows.

| row | limit | typical | worst | where | status |
|---|---|---|---|---|---|
| Differential gain Sdd21 at 140 GHz, extracted, every corner | >= 16 dB | 27.42 dB | 16.71 dB | slow, 2.375 V, 85 C | met |
| Least Sdd21 from 132 to 148 GHz, extracted, every corner | >= 13 dB | 17.28 dB | 13.12 dB | slow, 2.375 V, 85 C | met |
| Input match Sdd11 at 140 GHz, extracted, every corner | <= -7 dB | -10.96 dB | -7.547 dB | fast, 2.625 V, -20 C | met |
| Output match Sdd22 at 140 GHz, extracted, every corner | <= -7 dB | -6.392 dB | -3.130 dB | fast, 2.625 V, -20 C | missed, on signoff/pending |
| Noise figure at 140 GHz from .noise, extracted, every corner | <= 10 dB | 6.609 dB | 9.962 dB | slow, 2.375 V, 85 C | met |
| Least differential mu, 1 to 300 GHz, whole amplifier, extracted, every corner | >= 1.05 | 1.095 | 1.087 | slow, 2.625 V, -20 C | met |
| Least common-mode mu, 1 to 300 GHz, whole amplifier, extracted, every corner | >= 1.05 | 1.096 | 1.088 | slow, 2.375 V, 85 C | met |
| Least differential mu, 1 to 300 GHz, input stage alone, extracted, every corner | >= 1.05 | 1.093 | 1.086 | slow, 2.625 V, -20 C | met |
| Least common-mode mu, 1 to 300 GHz, input stage alone, extracted, every corner | >= 1.05 | 1.096 | 1.088 | slow, 2.375 V, 85 C | met |
| Least differential mu, 1 to 300 GHz, gain stage alone (both are this cell), extracted, every corner | >= 1.05 | 1.094 | 1.077 | fast, 2.625 V, -20 C | met |
| Least common-mode mu, 1 to 300 GHz, gain stage alone (both are this cell), extracted, every corner | >= 1.05 | 1.096 | 1.088 | slow, 2.375 V, 85 C | met |
| Gain imbalance between the two halves at 140 GHz, untrimmed mismatch of HBTs, resistors and MIM capacitors | <= 1 dB | signed RMS 0.469 dB, mean -0.107 dB | 0.875 dB | tt, sample 11 | met |
| Supply power at 2.5 V: core, bias reference and dividers, taken from a transient | <= 50 mW | 46.51 mW | 46.51 mW | tt, 2.5 V, 27 C | met |
| Model against the extracted transistors: magnitude of the Sdd21 difference at 140 GHz | <= 0.5 dB | 0.130 dB | 0.195 dB | slow, 2.375 V, 85 C | met |
| Noise figure at 140 GHz at typical, extracted (stretch) | <= 8 dB | 6.609 dB | 6.609 dB | tt, 2.5 V, 27 C | met (stretch) |
| Output 1 dB compression at 140 GHz, on the model (stretch) | >= -12 dBm | 0.565 dBm | -0.670 dBm | slow, 2.375 V, 85 C | met (stretch) |
| Largest VCE of a common-base device, from the operating point that .sp uses | <= 1.6 V | 1.152 V | 1.213 V | slow, 2.625 V, -20 C | met |
| Least VCB of a common-emitter device (Q1), from the operating point that .sp uses | >= 0.08 V | 0.326 V | 0.122 V | slow, 2.375 V, 85 C | met |
| Least VCB of a common-base device (Q2), from the operating point that .sp uses | >= 0.2 V | 0.259 V | 0.220 V | fast, 2.375 V, 85 C | met |
| Differential ringing 1.8 ns after a kick over its first swing, whole amplifier and each stage alone | <= 0.05 | not run at typical | 4.5e-08 | slow, 2.375 V, 85 C | met |
| Common-mode ringing 1.8 ns after a kick over its first swing, whole amplifier and each stage alone | <= 0.05 | not run at typical | 0.00011 | slow, 2.375 V, 85 C | met |
| Output ringing 1.8 ns after a kick on the supply pad over its first swing, whole amplifier and each stage alone | <= 0.05 | not run at typical | 0.00021 | slow, 2.375 V, 85 C | met |
| Supply current with en at 0 V and iref at 0 (standby), from a transient | <= 10 uA | not run at typical | 0.096 uA | slow, 2.375 V, 85 C | met |
| Time from en and iref rising to every branch current within 10% of its settled value and every vcb within 1% | <= 10 ns | not run at typical | 6.166 ns | slow, 2.625 V, -20 C | met |
| Least mu dd and cc, chain and each stage, 1 to 300 GHz, iref at 0.25, 0.5, 0.75, 1 x its law | >= 1.05 | not run at typical | 1.077 | fast, 2.625 V, -20 C | met |
| Least mu dd and cc, chain and each stage, 1 to 300 GHz, iref at 0.25, 0.5, 0.75, 1 x its law | >= 1.05 | not run at typical | 1.087 | slow, 2.375 V, 85 C | met |
| The model's own Sdd21 at 140 GHz, from the stages' runs (a floor for the model fault) | >= 13 dB | 27.55 dB | 16.91 dB | slow, 2.375 V, 85 C | met |
<!-- results: end -->

Rows missed are on signoff/pending with their figures and where; their attempts are in
docs/failures.md (items 16 and 18; 15 and 17 are closed at this design point). The drawn core's own design runs (put-back
inductances, collector node capacitance, core k against the loop, every put-back
inductance 50% up) are in docs/runs.md, written by `make runs-doc` from those runs.

## Commands

    make          # draw the core, then every bench at typical on the extracted core, and the table
    make check    # make layout, the whole sign-off of both configurations, signoff/pending, then extract, views and pytest (CI)
    make datasheet  # docs/datasheet.md and its plots, from the last `make signoff` and the design runs
    make views    # build/views/: the delivered netlist hogdband.spice, the four-port Touchstone and the
                  # noise two-port view (hogdband_noise_CORNER.s2p) at tt, slow, fast

Using the amplifier in your own design: simulate the delivered netlist,
build/views/hogdband.spice (`make views`: the stage levels with the extracted leaf cells,
the netlists the sign-off runs simulate), not the hand-written leaf cells in cells/, whose
networks read lower because they are tuned on the extraction (design review R24). In
xschem, add the project's xschem/ folder to the library path (with the kit's xschemrc, set
XSCHEM_USER_LIBRARY_PATH to it, or `append XSCHEM_LIBRARY_PATH :PATH/xschem` in your
xschemrc) and place hogdband.sym; it includes the netlist from ../build/views/ beside
itself, so a copy of the symbol elsewhere needs its spice_sym_def changed to the netlist's
path. Your deck supplies the kit's corner libraries (.lib lines) and .temp, the kit's OSDI
models (psp103 and r3_cmc; the kit's ngspice .spiceinit loads them), and `.param qline=...
qstrip=...` at the corner; the netlist's header lists all three corners' lines and values.
xschem/hogdband_tb.sch drives it as benches/sparam.sp does at typical and writes the
S-parameters (tests/test_symbol.py runs it and compares Sdd21 at 140 GHz with the sign-off
run's).

For a system simulator, build/views/hogdband_noise_CORNER.s2p is the differential two-port
(Sdd, 100 ohm reference) with the noise parameters (Fmin, Gamma_opt, Rn) from 120 to
160 GHz, fitted at each frequency to the whole amplifier's .noise from eight source
impedances and checked on a ninth left out (design review R25; `make noise-view`,
hogdband/noiseview.py; its .json beside it holds the runs). For a floorplan,
build/lef/CELL.lef is each drawn cell's LEF abstract (`make layout`, layout/lef.py; the lef
check of signoff/core.toml judges it).

Drawing: `make layout` (build/gds, with the cuts' links in build/gds/links.json, and the
LEF abstracts in build/lef), `make
extract` (build/extracted, for the tests of the cuts), `make inductances` (cells/cuts.spice
from the drawing), `make runs-doc` (docs/runs.md from the design runs below).

Design runs, recorded in docs/review.md: `make core-k` (the core's k against Lfb),
`make core-mag` (core and stage MAG at three corners), `make budget` (the per-stage
gain budget at slow hot and fast cold: MAG, in-chain gains, what each line, the port
shunts, the loads and the strips cost, the collector node's capacitance), `make
divider-sweep` (the CB bases' DC level against gain, band, NF, mu and headroom), `make
output-bound` (the best any lossless output network can do for Sdd22 over the 12
points), `make output-search` (that bound's least cost, and ladders of one to four elements
after the output pins over the band at the 12 points; design review R33), `make s22-attempts`
(the three attempts on the output match, docs/attempts/), `make returns-up` (every put-back
inductance 50% up), `make iref-sens`, `make iref-steps` (Sdd21 at 140 GHz, the band's least, the
peak, Sdd11, NF and power with iref at 0.25 to 1 times its law at tt, slow hot and fast cold),
`make power-corners`, `make area-sens`, `make
lfb-sweep`, `make supply-sweep`, `make nofb` (no-feedback figures), `make model-check` (the model's OP1dB against the whole
amplifier's own transient), `make wake-sens` (the wake-up with each resistor and
capacitor doubled in turn, and with the HBTs' self-heating off), `make wake-tone` (a 140 GHz
tone through the amplifier from en and iref rising: when the gain is within 1 dB); `make
layout-png` redraws the layout pictures in docs/.

## Tools the project needs

- `signoff`, the sign-off command (`signoff help`). Only its last line **SIGNOFF PASS**
  means signed off. SIGNOFF OPEN means every failure is on signoff/pending.
- ngspice 45, and the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice, the
  KLayout PCells under libs.tech/klayout).
- KLayout's Python module in $PYTHON_EXE (default /opt/eda/bin/python3) for layout/draw.py
  and layout/lef.py; signoff runs KLayout's DRC, Magic and Netgen itself.
- xschem 3.4 and the kit's xschem library (libs.tech/xschem) for the symbol's test
  (tests/test_symbol.py netlists xschem/hogdband_tb.sch in batch mode).
- Python 3.11 with the packages in requirements.txt (`make` builds .venv).

## Where things are

- cells/: one block a file. Leaf cells (drawn): lna_input, lna_gain, lna_bias,
  lna_cbdiv. Lumped lines and strips: lines.spice (Q from the corner's qline, qstrip).
  The cuts' inductances: cuts.spice (generated by `make inductances` from the drawing).
  Levels above: stage_input, stage_gain, hogdband.
- layout/: draw.py (klayout.db, the kit's PCells; it exports each cut's link to
  build/gds/links.json), lef.py (the LEF abstracts from the GDS) and png.py;
  docs/layout_*.png.
- xschem/: the amplifier's symbol hogdband.sym (it includes the delivered netlist) and a
  testbench, hogdband_tb.sch.
- benches/: plain ngspice decks; the post step (`python3 -m hogdband.post`) turns their
  data into figures.
- hogdband/: Touchstone, mixed-mode conversion, k and mu, gain masks, worst-corner pick,
  NF; the model (model.py) and its command bench (model_bench.py); the area-sensitivity
  command bench (sensitivity.py); the datasheet's generator (datasheet.py, which also
  writes the README's results table); the inductance model (inductance.py); the reader of
  extracted netlists (extracted.py); the generator of docs/runs.md (runs.py); the budget
  (budget.py), the divider sweep's table (dividersweep.py), the output bound
  (output_bound.py), the output search (output_search.py) and the attempts' tables
  (attempts.py); the bias steps' bench (biassteps.py) and the iref-steps table
  (irefsteps.py); the views: the delivered netlist (views.py) and the noise two-port
  (noiseview.py).
- docs/datasheet.md: the datasheet, written by `make datasheet` with its plots
  (docs/datasheet_*.png); every figure in it names its source and run.
- signoff/: the locked limits, hogdband.toml (the locked rows, kind models; the project's
  rows and the circuit faults: the strip ten times too large, and the model's two, the
  gain stage's collector loads at 400 ohm and the top level's strips left out), core.toml
  (the drawn cells: DRC, LVS, extraction, LEF, one row a block, the layout fault) and the
  pending list.
- docs/: review.md (the project's review table), runs.md (the drawn core's design runs,
  generated), failures.md (design failures), the datasheet.
