* lna_gain: the core of a gain-enhanced cascode stage (stages 2 and 3 of hogdband).
* Pseudo-differential: two single-ended cascodes that share only vb, vloc, vcc and gnd,
* which are virtual grounds for the differential signal. Transistor level; the lumped
* lines and the feedback strips attach at m, b, c, cb and vloc on the stage level.
* Port order as in the architecture (Cells and files).
.subckt lna_gain in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb gnd
* Port shunts, about 900 ohm a half on the port side of each DC block: they give the
* node between two stages its DC path (design review 2) and hold |S11|, |S22| <= 0.9 at
* 1 GHz, where the DC block is kilohms, so that mu reads the circuit and not the block
* (design review 1). In band they cost about 0.2 dB a port.
xrsip in_p gnd gnd rppd w=0.5u l=1.5u
xrsin in_n gnd gnd rppd w=0.5u l=1.5u
* Input DC block, 5.34 um square cap_cmim, about 43 fF: with the 84.5 pH series line it
* resonates Q1's base capacitance at 140 GHz (series L-match, loaded Q about 3).
xcip in_p m_p cap_cmim w=5.34u l=5.34u
xcin in_n m_n cap_cmim w=5.34u l=5.34u
* Base feeds, 2 kohm from the bias line: twice the mirror's 4 kohm for twice the
* emitter area, so the base-current drops match (vb - VBE is the same on both).
xrbp vb b_p gnd rppd w=0.5u l=3.665u
xrbn vb b_n gnd rppd w=0.5u l=3.665u
* Common-emitter devices, two emitters at 2 x iref (2.8 mA at 27 C) through the 2:1
* mirror. Each is two Nx=1 instances, which draw their areas apart: 1/sqrt(2) of one
* Nx=2's spread (review 9).
xq1pa x_p b_p e_p gnd npn13G2 Nx=1
xq1pb x_p b_p e_p gnd npn13G2 Nx=1
xq1na x_n b_n e_n gnd npn13G2 Nx=1
xq1nb x_n b_n e_n gnd npn13G2 Nx=1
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
* Common-base devices, same size, also two Nx=1 instances each: their base is fed from the
* divider through the gain-enhancing strip Lfb (stage level), which trades stability margin
* for gain.
xq2pa c_p cb_p x_p gnd npn13G2 Nx=1
xq2pb c_p cb_p x_p gnd npn13G2 Nx=1
xq2na c_n cb_n x_n gnd npn13G2 Nx=1
xq2nb c_n cb_n x_n gnd npn13G2 Nx=1
* Output DC block, 2.16 um square, about 8 fF: with the 58.9 pH shunt line at the collector
* it forms a high-pass L-match from the collector (a few hundred ohm) to 50 ohm a half.
xcop c_p out_p cap_cmim w=2.16u l=2.16u
xcon c_n out_n cap_cmim w=2.16u l=2.16u
xrsop out_p gnd gnd rppd w=0.5u l=1.5u
xrson out_n gnd gnd rppd w=0.5u l=1.5u
* Common-mode supply filter R1-C1: about 20 ohm of rsil and 2 pF of cap_cmim, a 4 GHz
* corner that keeps the stages from coupling through the shared rail (the seed paper's
* R1-C1). It drops 110 mV at 27 C and 160 mV at 85 C (two 2.8 to 4 mA branches), over
* the architecture's 0.1 V budget; the headroom rows hold (docs/failures.md). vloc is
* also the AC ground of the two output shunt lines.
xr1 vcc vloc gnd rsil w=4u l=10u
xc1 vloc gnd cap_cmim w=36u l=36u
.ends lna_gain
