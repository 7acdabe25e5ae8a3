* lna_input: the core of the noise-matched input cascode stage (stage 1 of hogdband).
* Pseudo-differential: two single-ended cascodes that share only vb, vloc, vcc and gnd,
* which are virtual grounds for the differential signal. Transistor level; the lumped
* lines and every inductance of the drawn core that capacitance-only extraction drops
* attach on the stage level, at the same cuts as lna_gain's (design review R22): e-et,
* eg-gnd, cb-cu, cg-gnd, x-xe a half and vg-gnd. Ports as lna_gain's, and m: the input block's
* ground plate, which the series input line joins to the CE base b.
.subckt lna_input in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg gnd
* Input port shunts, about 1.5 kohm of rppd a half on the port side of the DC block:
* the antenna port's DC path (design review 1, 2), at the architecture's largest value:
* the review's feasibility run found 900 ohm cost 0.07 dB more NF at slow, 85 C.
xrsip in_p gnd gnd rppd w=0.5u l=2.65u
xrsin in_n gnd gnd rppd w=0.5u l=2.65u
* Input DC block, 8 x 15 um cap_cmim, about 180 fF (-6 ohm at 140 GHz), at the CE base:
* large, so that little of the series line from m to the base (its loss is the NF's
* excess at slow, 85 C) is spent cancelling the block; with the line it brings the 50 ohm
* half-port to Q1's base, between its noise match and its power match. 8 um wide is the
* most that keeps its Metal5 plate 0.6 um from xce's (M5.f), 15 um long stays clear of
* the rail. The 60 fF block (-19 ohm) with its best 70 ohm line (76 pH) read 0.06 dB more
* NF at slow, 2.375 V, 85 C at the same Sdd11 at fast, -20 C.
xcip in_p m_p cap_cmim w=8u l=15u
xcin in_n m_n cap_cmim w=8u l=15u
* Base feeds, 2 kohm from the bias line: twice the mirror's 4 kohm for twice the
* emitter area. 2 kohm against the 50 ohm source adds about 0.1 dB of noise.
xrbp vb b_p gnd rppd w=0.5u l=3.665u
xrbn vb b_n gnd rppd w=0.5u l=3.665u
* Input device: one two-emitter npn13G2 (Nx=2, as the specification names it) at
* 2 x iref (2.8 mA at 27 C).
xq1p x_p b_p e_p gnd npn13G2 Nx=2
xq1n x_n b_n e_n gnd npn13G2 Nx=2
* Emitter resistors, about 20 ohm of rsil, each bypassed by a 25 um square cap_cmim
* (about 0.96 pF) between the cuts et and eg (as lna_gain).
xrep e_p gnd gnd rsil w=2u l=5.33u
xren e_n gnd gnd rsil w=2u l=5.33u
xcep et_p eg_p cap_cmim w=25u l=25u
xcen et_n eg_n cap_cmim w=25u l=25u
* Common-base devices, one Nx=2 a half, drawn on top of the CE devices (a short cascode
* node, the cut x-xe); no gain-enhancing strip in this stage: the base reaches its 300 fF unit through
* the drawn loop alone.
xq2p c_p cb_p xe_p gnd npn13G2 Nx=2
xq2n c_n cb_n xe_n gnd npn13G2 Nx=2
* The 300 fF units of the CB bases, 14 um square cap_cmim beside each CB base (as
* lna_gain): top plate cu, fed from the divider; ground plate cg.
xcup cu_p cg_p cap_cmim w=14u l=14u
xcun cu_n cg_n cap_cmim w=14u l=14u
* Output series MIM, 2.9 um square, about 12.6 fF, with the collector shunt line: the one
* network to the first gain stage's base (whose 300 fF input block is nearly a short).
* Its TopMetal1 top plate (the first pin) on out, its Metal5 bottom plate on c: the
* collector node then carries no TopMetal1 feed, which costs more than the plate's rim
* (design review R17, R23; layout/draw.py core_half).
xcop out_p c_p cap_cmim w=2.9u l=2.9u
xcon out_n c_n cap_cmim w=2.9u l=2.9u
* Output port shunts, about 1.1 kohm a half: DC path of the interstage node, and
* |S22| <= 0.913 at 1 GHz for the stage's mu (design review 1, 2).
xrsop out_p gnd gnd rppd w=0.5u l=1.87u
xrson out_n gnd gnd rppd w=0.5u l=1.87u
* Common-mode supply filter R1-C1 (about 10 ohm of rsil, 2 pF of cap_cmim) and the
* common-mode damping resistor Rcm (about 20 ohm of rsil in series with C1), as in
* lna_gain; C1's ground plate is the cut vg.
xr1 vcc vloc gnd rsil w=8u l=10u
xrcm vloc vc1 gnd rsil w=2u l=5.33u
xc1 vc1 vg cap_cmim w=36u l=36u
.ends lna_input
