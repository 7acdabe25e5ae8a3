# hogdband

hogdband is a 140 GHz low-noise amplifier IP for IHP SG13G2, for the receive channel of a
D-band backhaul radio. It sits between an on-chip differential 100 ohm antenna feed and a
mixer with a 100 ohm differential input. It has three pseudo-differential cascode stages:
a noise-matched input stage, then two gain-enhanced stages (one cell), each with a small
feedback inductor Lfb at every common-base base. A half-size current mirror biases the
stages, and resistive dividers feed the common-base bases. Supply 2.5 V (2.375 to
2.625 V), -20 to 85 C.

The four leaf cells are drawn (layout/draw.py) and pass DRC, LVS and extraction
(`signoff run signoff/core.toml`). Every locked row is judged on the extracted core with
the lumped lines, loops and returns of the stage levels put back. Some rows are still
missed at the corners; they are listed in signoff/pending with their figures.

```
            VCC ── rail: 30 pH + 0.2 ohm per segment, 2 pF at the pad
               │                    │ R1, Rcm-C1          │ R1, Rcm-C1
 in_p ─┬──[ stage 1: input  ]──[ stage 2: gain     ]──[ stage 3: gain     ]──┬─ out_p
 in_n ─┘  [ cascode Nx=2    ]  [ cascode Nx=2      ]  [ (the same cell)   ]  └─ out_n
          [ noise-matched   ]  [ Lfb 8.8 pH, 4 kohm]  [                   ]
          [ loop 5 pH       ]  [ collector loads   ]  [                   ]
               │ CE bases: 2 kohm each from the bias line (iref pin)
          [ lna_bias: half-size mirror, 4 kohm ] <── iref 1.4 mA (T/300.15 K)^2
          [ lna_cbdiv x3: divider, 2 x 300 fF, each fed through 400 ohm ]
```

One network joins each collector to the next base: a shunt line to vloc (the
differential AC ground) and a small series MIM, into the next stage's 300 fF input block.
Rcm (20 ohm in series with C1) damps the common mode at vloc. Each RF bypass MIM's ground
plate is its own port, and its drawn return (7 pH) is a lumped element of the stage level.

## Interface

- Ports: in_p, in_n, out_p, out_n (100 ohm differential each side), vcc, iref, gnd.
- Bias: a current into iref by the law iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4 and
  2.0 mA at -20, 27 and 85 C). This is the interface's requirement; every bench uses it.
  Sdd21 at 140 GHz for iref 10% low / nominal / 10% high (`make iref-sens`, extracted):
  27.0 / 27.8 / 28.6 dB at tt, 2.5 V, 27 C, and 15.7 / 16.1 / 16.2 dB at slow, 2.375 V,
  85 C. At slow, 85 C a reference 10% low takes the gain under the 16 dB row: the law
  must hold within a few percent there.
- Supply power (`make power-corners`, extracted, mW): 47.1 at tt, 2.5 V, 27 C (limit 50
  at typical). At the 12 points: tt 32.3, 36.5 (-20 C, 2.375 and 2.625 V) and 61.3, 68.7
  (85 C); slow 31.7, 35.7 and 59.3, 66.1; fast 32.9, 37.4 and 63.0, 70.9. The bias law
  doubles the current from -20 to 85 C.

## Results

Every figure names its run and its source: extraction, the schematic, or the model
(hogdband/model.py on the stages' own extracted runs at the same corner; the model bench).
"Extracted" is the drawn core (capacitance only) with the stage levels' lumped elements;
"schematic" is the same netlists with `--schematic`. The networks are tuned on the
extracted core: the schematic lacks the wiring capacitance, sits higher in frequency and
so reads lower at slow, 85 C.

- Typical: tt, 2.5 V, 27 C. Extracted from `make` (build/signoff/hogdband.sim.BENCH/);
  schematic from `signoff sim signoff/hogdband.toml BENCH --schematic --corner tt --at
  vdd=2.5 --at temp=27`.
- Worst of 12 points (tt, slow, fast, each at 2.375 and 2.625 V and -20 and 85 C).
  Extracted from `signoff run signoff/hogdband.toml` (build/signoff/hogdband/spec/
  values.csv); schematic from `signoff sim signoff/hogdband.toml BENCH --schematic`.
- Model rows: tt (2.5 V, 27 C), slow (2.375 V, 85 C) and fast (2.625 V, -20 C), the model
  bench of the same sign-off run (build/signoff/hogdband/spec/model/CORNER/model.json),
  with the whole amplifier's transistors run beside it. docs/datasheet.md has every row's
  typical and worst with its run, and the curves.

| figure | limit | typical, extracted | typical, schematic | worst of 12 points, extracted | worst of 12 points, schematic | run |
|---|---|---|---|---|---|---|
| Sdd21 at 140 GHz | >= 16 dB | 27.8 dB | 19.2 dB | 16.09 dB, slow 2.375 V 85 C | 12.5 dB, slow 2.375 V 85 C | sparam |
| least Sdd21, 132 to 148 GHz | >= 13 dB | 17.9 dB | 12.2 dB | 12.06 dB, slow 2.375 V 85 C (missed) | 8.0 dB (missed) | sparam |
| Sdd11 at 140 GHz | <= -7 dB | -11.1 dB | -11.5 dB | -7.99 dB, fast 2.625 V -20 C | -8.5 dB, fast 2.625 V -20 C | sparam |
| Sdd22 at 140 GHz | <= -7 dB | -7.3 dB | -4.7 dB | -3.62 dB, fast 2.625 V -20 C (missed) | -2.5 dB (missed) | sparam |
| NF at 140 GHz | <= 10 dB (stretch 8 at tt) | 7.03 dB | 7.23 dB | 10.49 dB, slow 2.375 V 85 C (missed) | 10.76 dB (missed) | noise |
| least mu dd / cc, chain, 1 to 300 GHz | >= 1.05 | 1.094 / 1.096 | 1.096 / 1.096 | 1.085 / 1.088 | 1.088 / 1.088 | sparam |
| least mu dd / cc, input stage alone | >= 1.05 | 1.091 / 1.096 | 1.094 / 1.096 | 1.068 / 1.088 | 1.087 / 1.088 | stage_input |
| least mu dd / cc, gain stage alone | >= 1.05 | 1.092 / 1.096 | 1.095 / 1.096 | 1.075 / 1.088 | 1.088 / 1.088 | stage_gain |
| least mu dd / cc, 100 to 300 GHz: chain, input, gain stage (review R3) | | | | 1.085 / 1.202, 1.068 / 1.108, 1.075 / 1.100 (fast 2.625 V -20 C) | | sparam, stage_* |
| ringing 1.8 ns after a kick, dd / cc / supply, chain and each stage (project rows) | <= 0.05 | | | 4.4e-8 / 1.1e-4 / 2.1e-4 | | kick |
| gain imbalance, 30 mismatch samples at tt | <= 1 dB | 1.19 dB worst, 1 over, sigma 0.29 (missed) | 2.18 dB worst (missed) | (typical only) | | imbalance |
| supply power | <= 50 mW | 47.1 mW | 47.1 mW | (typical only; 12 points above) | | power |
| VCE(Q2) largest / VCE(Q1) least (project rows) | <= 1.6 V / >= 0.6 V | 1.25 V / 1.11 V | 1.25 V / 1.11 V | 1.32 V / 0.90 V | 1.32 V / 0.90 V | sparam |
| Sdd21 at 140 GHz, model / whole amplifier (extracted) | | 27.96 / 27.84 dB | | 16.24 / 16.09 dB at slow; 28.89 / 28.84 dB at fast | | model |
| model against transistors, Sdd21 at 140 GHz | <= 0.5 dB | 0.12 dB | | 0.15 dB, slow 2.375 V 85 C (of tt, slow, fast) | | model |
| model's own Sdd21 at 140 GHz (project row, the model fault's) | >= 13 dB | 27.96 dB | | 16.24 dB, slow | | model |
| NF at 140 GHz, model / whole amplifier (extracted) | | 7.03 / 7.03 dB | | 10.51 / 10.49 dB at slow | | model |
| OP1dB on the model (stretch) | >= -12 dBm | 1.18 dBm | | -0.47 dBm, slow 2.375 V 85 C | | model |

The aims of the plan (architecture, budgets) for the schematic were 17.5 dB, 14.5 dB,
-8 dB and 9.5 dB at every point; on the extracted core the gain spread from fast, -20 C
to slow, 85 C is 13.9 dB (aim 12; 30.0 dB at fast, 2.625 V, -20 C). The margins against the locked limits are the worst
figures above less their limits; where negative the row is on signoff/pending, with its
three recorded attempts in docs/failures.md (items 15 to 18).

## Commands

    make          # draw the core, then every bench at typical on the extracted core, and the table
    make check    # pytest, make layout, the whole sign-off of both configurations, signoff/pending (CI)
    make datasheet  # docs/datasheet.md and its plots, from the last `make signoff` and the design runs
    make views    # four-port Touchstone of the extracted amplifier at tt, slow, fast in build/views/

Design runs, recorded in docs/review.md: `make core-k` (the core's k against Lfb),
`make core-mag` (core and stage MAG at three corners), `make returns-up` (drawn loop and
returns 50% up), `make iref-sens`, `make power-corners`, `make area-sens`, `make
lfb-sweep`, `make supply-sweep`, `make nofb` (no-feedback figures), `make model-check` (the model's OP1dB against the whole
amplifier's own transient); `make layout-png` redraws the layout pictures in docs/.

## Tools the project needs

- `signoff`, the sign-off command (`signoff help`). Only its last line **SIGNOFF PASS**
  means signed off. SIGNOFF OPEN means every failure is on signoff/pending.
- ngspice 45, and the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice, the
  KLayout PCells under libs.tech/klayout).
- KLayout's Python module in $PYTHON_EXE (default /opt/eda/bin/python3) for layout/draw.py;
  signoff runs KLayout's DRC, Magic and Netgen itself.
- Python 3.11 with the packages in requirements.txt (`make` builds .venv).

## Where things are

- cells/: one block a file. Leaf cells (drawn): lna_input, lna_gain, lna_bias,
  lna_cbdiv. Lumped lines and strips: lines.spice (Q from the corner's qline, qstrip).
  Levels above: stage_input, stage_gain, hogdband.
- layout/: draw.py (klayout.db, the kit's PCells) and png.py; docs/layout_*.png.
- benches/: plain ngspice decks; the post step (`python3 -m hogdband.post`) turns their
  data into figures.
- hogdband/: Touchstone, mixed-mode conversion, k and mu, gain masks, worst-corner pick,
  NF; the model (model.py) and its command bench (model_bench.py); the area-sensitivity
  command bench (sensitivity.py); the datasheet's generator (datasheet.py).
- docs/datasheet.md: the datasheet, written by `make datasheet` with its plots
  (docs/datasheet_*.png); every figure in it names its source and run.
- signoff/: the locked limits, hogdband.toml (the locked rows, kind models; the project's
  rows and the circuit faults: the strip ten times too large, and the model's two, the
  gain stage's feeds at 20 kohm and the top level's strips left out), core.toml
  (the drawn cells: DRC, LVS, extraction, one row a block, the layout fault) and the
  pending list.
- docs/: review.md (the project's review table), failures.md (design failures), the
  datasheet.
