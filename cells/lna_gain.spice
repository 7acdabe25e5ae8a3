* lna_gain: the core of a gain-enhanced cascode stage (stages 2 and 3 of hogdband are
* this one cell). Pseudo-differential: two single-ended cascodes that share only vb, vloc,
* vcc and gnd, which are virtual grounds for the differential signal. Transistor level;
* the lumped lines, the feedback strips and every inductance of the drawn core that
* capacitance-only extraction drops attach on the stage level. The core ends at cuts
* (design review R22): each link that carries an inductance ends at two labelled pieces,
* and the stage level joins them through the link's inductance, computed from the drawn
* geometry (cells/cuts.spice, `make inductances`). The cuts of each half: the CE emitter
* and its bypass plate (e, et), the bypass MIM's ground plate and the plane (eg, gnd),
* the CB base and its 300 fF unit (cb, cu; the gain-enhancing loop), the unit's ground
* plate and the plane (cg, gnd), the cascode node between Q1's collector and Q2's emitter
* (x, xe); and C1's ground plate and the plane (vg, gnd).
.subckt lna_gain in_p in_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg gnd
* Input block, 14 um square cap_cmim, about 300 fF: nearly a short at 140 GHz (3.8 ohm),
* so the network between the previous collector and this base is one network (the
* previous stage's shunt line and series MIM), not two (design review R4). Its ground
* plate is drawn onto the CE base (abutted, no cut). No port shunt here: the previous
* stage's output shunt serves the node between the two stages.
xcip in_p b_p cap_cmim w=14u l=14u
xcin in_n b_n cap_cmim w=14u l=14u
* Base feeds, 2 kohm from the bias line: twice the mirror's 4 kohm for twice the
* emitter area, so the base-current drops match (vb - VBE is the same on both).
xrbp vb b_p gnd rppd w=0.5u l=3.665u
xrbn vb b_n gnd rppd w=0.5u l=3.665u
* Common-emitter devices, one two-emitter npn13G2 a half at 2 x iref (2.8 mA at 27 C)
* through the 2:1 mirror. One device a position: two parallel Nx=1 gave 0.7 dB less at
* slow, 85 C, and a drawn pair that shares its nodes is merged into one device (and one
* mismatch draw) by extraction (design review R6).
xq1p x_p b_p e_p gnd npn13G2 Nx=2
xq1n x_n b_n e_n gnd npn13G2 Nx=2
* Emitter resistors, about 20 ohm of rsil (56 mV at 2.8 mA): the collector current
* follows the device's area less than with a grounded emitter (design review 9). Each is
* bypassed by a 25 um square cap_cmim, about 0.96 pF (1.2 ohm at 140 GHz), between the
* cuts et (its top plate, reached from the emitter e through the link e-et) and eg (its
* ground plate, reached by the plane through the link eg-gnd).
xrep e_p gnd gnd rsil w=2u l=5.33u
xren e_n gnd gnd rsil w=2u l=5.33u
xcep et_p eg_p cap_cmim w=25u l=25u
xcen et_n eg_n cap_cmim w=25u l=25u
* Common-base devices, same size, drawn on top of the CE devices, so the cascode node is
* a short, wide link (design review R16): the cut x (Q1's collector) - xe (Q2's emitter).
xq2p c_p cb_p xe_p gnd npn13G2 Nx=2
xq2n c_n cb_n xe_n gnd npn13G2 Nx=2
* The 300 fF units of the CB bases (the specification's 600 fF, two units), 14 um square
* cap_cmim, each drawn beside its CB base (design review R15): top plate cu (fed from the
* divider through lna_cbdiv's 400 ohm; the gain-enhancing loop runs from cb to cu), ground
* plate cg.
xcup cu_p cg_p cap_cmim w=14u l=14u
xcun cu_n cg_n cap_cmim w=14u l=14u
* Collector load resistors, about 4 kohm of rppd from each collector to vloc, across the
* shunt line (no DC through them: the line is a DC short): the collector's parallel
* resistance, which the fast, cold HBT with the CB loop would otherwise raise (and turn
* negative), is held near the match's design value, so Sdd22 holds at fast, -20 C and the
* gain spread over the corners shrinks. One cell for stages 2 and 3 (review R11).
xrpp c_p vloc gnd rppd w=0.5u l=7.58u
xrpn c_n vloc gnd rppd w=0.5u l=7.58u
* Output series MIM, 2.5 um square cap_cmim, about 9 fF: with the shunt line from the
* collector to vloc it is the one network to the next stage's base, or to the 50 ohm
* half-port (the mixer, and stage 3). Under 20 fF: its +-10% corner and mismatch move the
* match, and every run carries them (cap corners, the 30 mismatch samples).
* Its TopMetal1 top plate (the first pin) on out, its Metal5 bottom plate on c: the
* collector node then carries no TopMetal1 feed, which costs more than the plate's rim
* (design review R17, R23; layout/draw.py core_half).
xcop out_p c_p cap_cmim w=2.5u l=2.5u
xcon out_n c_n cap_cmim w=2.5u l=2.5u
* Port shunts, about 1.1 kohm of rppd a half on the port side of the output block: the
* DC path of the node between two stages (design review 2), and |S22| <= 0.913 at 1 GHz,
* where the block is kilohms, so mu reads the circuit (design review 1): mu <= 1.095.
xrsop out_p gnd gnd rppd w=0.5u l=1.87u
xrson out_n gnd gnd rppd w=0.5u l=1.87u
* Common-mode supply filter R1-C1: about 10 ohm of rsil and 2 pF of cap_cmim (a 8 GHz
* corner) that keeps the stages from coupling through the shared rail (the seed paper's
* R1-C1); 10 ohm drops 56 mV at 27 C for the headroom. C1's ground plate is the cut vg.
* vloc is the differential AC ground of the two collector shunt lines (a virtual ground:
* their currents cancel there). Rcm, about 20 ohm of rsil in series with C1, carries
* only the common-mode current: it damps the common-mode resonance of the two lines
* (Scc21 at 140 GHz from about +25 dB to 0 dB at tt, 85 C) and leaves the differential
* path alone.
xr1 vcc vloc gnd rsil w=8u l=10u
xrcm vloc vc1 gnd rsil w=2u l=5.33u
xc1 vc1 vg cap_cmim w=36u l=36u
.ends lna_gain
