* lna_bias: half-size current mirror for the six common-emitter bases of hogdband.
* The reference current iref flows into vb by the interface's law,
* iref = 1.4 mA x (T / 300.15 K)^2. Qref's collector sits on vb, so each two-emitter
* common-emitter device (one npn13G2 Nx=2 in every stage), fed from
* vb through 2 kohm, runs at 2 x iref: 2.0, 2.8 and 4.0 mA at -20, 27 and 85 C.
.subckt lna_bias vb gnd
* Half size: one emitter against the stages' two.
xqr vb bq eq gnd npn13G2 Nx=1
* Twice the stages' emitter resistor for half the current (two units in series), each unit
* a little shorter than the stages' 20 ohm (l 5.0 um, about 19 ohm): the mirror is centred
* over the corners. With equal drops the replica branch of core.toml read 0.990 at slow,
* 1.022 at tt and 1.057 at fast once the divider put Q1 0.1 V further from saturation
* (design review R27): Q1 runs at VCE 1.0 to 1.3 V, Qref at its VBE, and only the stages'
* devices carry the Early effect. About 2 mV less on Qref's emitter takes every branch
* about 3% down: 0.969 (slow), 1.000 (tt), 1.035 (fast), within the row's 5%.
xre1 eq er gnd rsil w=2u l=5.0u
xre2 er gnd gnd rsil w=2u l=5.0u
* 4 kohm to its base, twice the 2 kohm feeds in the stages for half their base current,
* so the base-current drops (and so the VBE) match.
xrb vb bq gnd rppd w=0.5u l=7.6u
* Bias-line decoupling, 20 um square cap_cmim (600 fF): holds vb at RF ground so the
* six feeds don't couple the stages through the bias line.
xcd vb gnd cap_cmim w=20u l=20u
.ends lna_bias
