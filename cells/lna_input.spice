* lna_input: the core of the noise-matched input cascode stage (stage 1 of hogdband).
* Pseudo-differential: two single-ended cascodes that share only vb, vloc, vcc and gnd,
* which are virtual grounds for the differential signal. Transistor level; the lumped
* lines attach at m, b, c, cb and vloc on the stage level.
* Port order as in the architecture (Cells and files).
.subckt lna_input in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb gnd
* Port shunts, about 900 ohm a half on the port side of each DC block: DC path for the
* interstage node (design review 2) and |S11|, |S22| <= 0.9 at 1 GHz (design review 1).
* At the antenna port it adds about 0.2 dB to the noise figure.
xrsip in_p gnd gnd rppd w=0.5u l=1.5u
xrsin in_n gnd gnd rppd w=0.5u l=1.5u
* Input DC block, 4.92 um square cap_cmim, about 36 fF: with the 75.2 pH series line it
* brings the 50 ohm half-port to Q1's base; the line is set between the noise match and
* the power match, and tuned apart from the gain stages (stagger, for the band edges).
xcip in_p m_p cap_cmim w=4.92u l=4.92u
xcin in_n m_n cap_cmim w=4.92u l=4.92u
* Base feeds, 2 kohm from the bias line: twice the mirror's 4 kohm for twice the
* emitter area. 2 kohm against the 50 ohm source adds about 0.1 dB of noise.
xrbp vb b_p gnd rppd w=0.5u l=3.665u
xrbn vb b_n gnd rppd w=0.5u l=3.665u
* Input device: one two-emitter npn13G2 (Nx=2, as the specification names it) at
* 2 x iref (2.8 mA at 27 C),
* whose real input part at 140 GHz (base resistance and the emitter's) lies near 50 ohm,
* so one series line matches it. It stays one instance: its area spread is one draw.
xq1p x_p b_p e_p gnd npn13G2 Nx=2
xq1n x_n b_n e_n gnd npn13G2 Nx=2
* Emitter resistors, about 20 ohm of rsil (56 mV at 2.8 mA; 40 and 80 mV at -20 and
* 85 C), each bypassed by a 25 um square cap_cmim (about 0.96 pF, 1.2 ohm at 140 GHz).
* With the device's own emitter resistance, which scales with its area, they make the
* collector current follow the area less than a grounded emitter would (the measured
* spread is in docs/review.md, imbalance sensitivity); 60 ohm did more, but left too
* little VCE(Q1) at the 85 C current.
xrep e_p gnd gnd rsil w=2u l=5.33u
xren e_n gnd gnd rsil w=2u l=5.33u
xcep e_p gnd cap_cmim w=25u l=25u
xcen e_n gnd cap_cmim w=25u l=25u
* Common-base devices, same size, also two Nx=1 instances each. No gain-enhancing strip in
* this stage: cb goes to the divider through the drawn loop only, to keep the input stage's
* stability margin.
xq2pa c_p cb_p x_p gnd npn13G2 Nx=1
xq2pb c_p cb_p x_p gnd npn13G2 Nx=1
xq2na c_n cb_n x_n gnd npn13G2 Nx=1
xq2nb c_n cb_n x_n gnd npn13G2 Nx=1
* Output DC block, 2.3 um square, about 8 fF, with the 58 pH shunt line: high-pass L-match.
xcop c_p out_p cap_cmim w=2.3u l=2.3u
xcon c_n out_n cap_cmim w=2.3u l=2.3u
xrsop out_p gnd gnd rppd w=0.5u l=1.5u
xrson out_n gnd gnd rppd w=0.5u l=1.5u
* Common-mode supply filter R1-C1 (about 20 ohm of rsil, 2 pF of cap_cmim), as in lna_gain.
xr1 vcc vloc gnd rsil w=4u l=10u
xc1 vloc gnd cap_cmim w=36u l=36u
.ends lna_input
