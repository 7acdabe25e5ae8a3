* lna_bias: half-size current mirror for the six common-emitter bases of hogdband.
* The reference current iref flows into vb by the interface's law,
* iref = 1.4 mA x (T / 300.15 K)^2. Qref's collector sits on vb, so each two-emitter
* common-emitter device (one npn13G2 Nx=2 in every stage), fed from
* vb through 2 kohm, runs at 2 x iref: 2.0, 2.8 and 4.0 mA at -20, 27 and 85 C.
.subckt lna_bias vb gnd
* Half size: one emitter against the stages' two.
xqr vb bq eq gnd npn13G2 Nx=1
* Twice the stages' emitter resistor (two of their 20 ohm units in series) for half
* the current.
xre1 eq er gnd rsil w=2u l=5.33u
xre2 er gnd gnd rsil w=2u l=5.33u
* 4 kohm to its base, twice the 2 kohm feeds in the stages for half their base current,
* so the base-current drops (and so the VBE) match.
xrb vb bq gnd rppd w=0.5u l=7.6u
* Bias-line decoupling, 20 um square cap_cmim (600 fF): holds vb at RF ground so the
* six feeds don't couple the stages through the bias line.
xcd vb gnd cap_cmim w=20u l=20u
.ends lna_bias
