* other_ce: the bias line's load that a stage bench puts beside its own lna_bias, included by
* the decks that simulate a stage (or a core) alone with its own lna_bias.
* The bias line's load in the amplifier: the four common-emitter devices of the other two
* stages, as replica branches (npn13G2 Nx=2 with the cores' 2 kohm rppd feed and 20 ohm
* rsil emitter resistor), their collectors on a source of their own (vrep) at the cascode
* node's level (the CB bases' 0.88 VCC less a VBE: at VCC their base current would reverse
* with the collector's avalanche). lna_bias's switch then drops what it drops in the
* amplifier, so the stage alone runs the amplifier's current.
.subckt other_ce vb vrc gnd
xrb1 vb b1 gnd rppd w=0.5u l=3.665u
xq1 vrc b1 e1 gnd npn13G2 Nx=2
xre1 e1 gnd gnd rsil w=2u l=5.33u
xrb2 vb b2 gnd rppd w=0.5u l=3.665u
xq2 vrc b2 e2 gnd npn13G2 Nx=2
xre2 e2 gnd gnd rsil w=2u l=5.33u
xrb3 vb b3 gnd rppd w=0.5u l=3.665u
xq3 vrc b3 e3 gnd npn13G2 Nx=2
xre3 e3 gnd gnd rsil w=2u l=5.33u
xrb4 vb b4 gnd rppd w=0.5u l=3.665u
xq4 vrc b4 e4 gnd npn13G2 Nx=2
xre4 e4 gnd gnd rsil w=2u l=5.33u
.ends other_ce
vrep vrep 0 {0.88*vdd-0.9}
