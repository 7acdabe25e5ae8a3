# hogdband

hogdband is a 140 GHz low-noise amplifier IP for IHP SG13G2, for the receive channel of a
D-band backhaul radio. It sits between an on-chip differential 100 ohm antenna feed and a
mixer with a 100 ohm differential input. It has three pseudo-differential cascode stages:
a noise-matched input stage, then two gain-enhanced stages, each with a small feedback
inductor Lfb at every common-base base. A half-size current mirror biases the stages, and
resistive dividers feed the common-base bases. Supply 2.5 V (2.375 to 2.625 V), -20 to
85 C. The bias reference into the iref pin must follow iref = 1.4 mA x (T / 300.15 K)^2:
1.0, 1.4 and 2.0 mA at -20, 27 and 85 C. This is the interface's requirement, and every
bench uses it.

This is a first cut: transistor-level schematics only, not yet drawn. Some rows are still
missed at the corners; they are listed in signoff/pending.

```
            VCC ── rail: 30 pH + 0.2 ohm per segment, 2 pF at the pad
               │                 │  R1-C1 CM filter  │  R1-C1 CM filter
 in_p ─┬──[ stage 1: input  ]──[ stage 2: gain   ]──[ stage 3: gain   ]──┬─ out_p
 in_n ─┘  [ cascode, Nx=2   ]  [ cascode + Lfb   ]  [ cascode + Lfb   ]  └─ out_n
          [ noise-matched   ]  [ 28 pH, Q 5      ]  [ (same cell)     ]
               │ CE bases: 2 kohm each from the bias line (iref pin)
          [ lna_bias: half-size mirror, 4 kohm ] <── iref 1.4 mA (T/300 K)^2
          [ lna_cbdiv x3: CB-base divider, 2 x 300 fF cap_cmim, one beside each stage ]
```

## Results

Schematic results at typical (tt, 2.5 V, 27 C), from `make`. Each run's folder is
build/signoff/hogdband.sim.BENCH/. The worst of the 12 corner points comes from
`signoff run signoff/hogdband.toml` (build/signoff/hogdband/spec/values.csv). No
figure here is from extraction or from the model; neither exists yet.

| figure | limit | typical (schematic) | worst of 12 points (schematic) | run |
|---|---|---|---|---|
| Sdd21 at 140 GHz | >= 16 dB | 31.4 dB | 15.9 dB, slow 2.375 V 85 C (missed) | sparam |
| least Sdd21, 132 to 148 GHz | >= 13 dB | 25.9 dB | 11.1 dB, slow 2.375 V 85 C (missed) | sparam |
| Sdd11 at 140 GHz | <= -7 dB | -12.9 dB | -7.8 dB, fast 2.625 V -20 C | sparam |
| Sdd22 at 140 GHz | <= -7 dB | -12.3 dB | -2.7 dB, fast 2.625 V -20 C (missed) | sparam |
| NF at 140 GHz | <= 10 dB (stretch 8 at tt) | 6.9 dB | 10.35 dB, slow 2.375 V 85 C (missed) | noise |
| least mu dd / cc, chain, 1 to 300 GHz | >= 1.05 | 1.117 / 1.117 | 1.107 / 1.107 | sparam |
| least mu dd / cc, input stage alone | >= 1.05 | 1.117 / 1.117 | 1.107 / 1.107 | stage_input |
| least mu dd / cc, gain stage alone | >= 1.05 | 1.117 / 1.117 | 1.107 / 1.108 | stage_gain |
| ringing 1.8 ns after a kick, dd / cc / supply, chain and each stage (project rows) | <= 0.05 | | 9e-10 / 5e-5 / 7e-4 | kick |
| gain imbalance, 30 mismatch samples | <= 1 dB | 1.55 dB worst, 6 over, sigma 0.46 (missed) | (typical only) | imbalance |
| supply power | <= 50 mW | 46.8 mW | (typical only) | power |
| VCE(Q2) largest / VCE(Q1) least (project rows) | <= 1.6 V / >= 0.6 V | 1.23 V / 1.09 V | 1.31 V / 0.88 V | sparam |
| model against transistors, Sdd21 at 140 GHz | <= 0.5 dB | not built yet | | model |
| OP1dB on the model (stretch) | >= -12 dBm | not built yet | | model |

## Commands

    make          # every bench at typical, then the results table
    make check    # pytest, then the whole sign-off, then signoff/pending (the CI's command)

`make lfb-sweep` and `make supply-sweep` are design runs at fast, 2.625 V, -20 C.
`make area-sens` gives each HBT's share of the gain imbalance at tt. Their results are
recorded in docs/review.md.

## Tools the project needs

- `signoff`, the sign-off command (`signoff help`). Only its last line **SIGNOFF PASS**
  means signed off. SIGNOFF OPEN means every failure is on signoff/pending.
- ngspice 45 and the IHP SG13G2 kit under $PDK_ROOT (models compiled for ngspice).
- Python 3.11 with the packages in requirements.txt (`make` builds .venv).

## Where things are

- cells/: one block a file. Leaf cells: lna_input, lna_gain, lna_bias, lna_cbdiv. Lumped
  lines and strips: lines.spice. Levels above: stage_input, stage_gain, hogdband.
- benches/: plain ngspice decks. The post step (`python3 -m hogdband.post`) turns their
  data into figures.
- hogdband/: Touchstone, mixed-mode conversion, k and mu, gain masks, worst-corner pick,
  NF.
- signoff/: the locked limits, the project's configuration and the pending list.
- docs/: review.md (the project's review table) and failures.md (design failures).
