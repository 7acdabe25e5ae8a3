* stage_input: the noise-matched input stage of hogdband, 100 ohm differential in and
* out. Core (lna_input), its own divider (lna_cbdiv), the lumped lines (cells/lines.spice)
* and the put-back inductances of the core's cuts, as stage_gain's (its input_* params of
* cells/cuts.spice, computed from the drawing by `make inductances`). No strip here:
* l_strip = 0, so the CB base reaches its 300 fF unit through the drawn loop alone (this
* stage is noise-matched, not gain-enhanced). The paper's rule on this core allows a loop
* of up to 3.17 pH (k = 1 at 132 GHz at tt, `make core-k`); the drawn loop of 2.14 pH
* gives k 1.100 there.
.subckt stage_input in_p in_n out_p out_n vcc vb a ab wb gnd l_strip=0 kret=1 dvcb=0
+ l_cb={input_cb*kret} l_cg={input_cg*kret} l_et={input_et*kret} l_eg={input_eg*kret}
+ l_xe={input_xe*kret} l_vg={input_vg*kret}
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg gnd lna_input
xdiv vdiv vcb fd_p fd_n a ab wb gnd lna_cbdiv
* 0 V source in series with the divider's supply: its current, read by the standby bench
* (i(v.xdut.xsN.vdiv), N the stage); a DC short, no RF effect.
vdiv vcc vdiv 0
* DC sources of dvcb volts in series with each unit's feed (the divider's vcb_p, vcb_n to
* the unit's top plate cu, so the CB base sits dvcb above the divider's tap): 0 V in the
* product, like vic_p below; `make divider-sweep` steps it (design review R27). A DC
* source is a short at RF: only the CB bases' DC level moves.
vdcbp cu_p fd_p {dvcb}
vdcbn cu_n fd_n {dvcb}
* Input series lines, 72 pH at 70 ohm, from the input block's ground plate m to the base:
* with the 180 fF block, between the noise match and the power match (tuned on the
* extraction at the 12 points). 70 ohm, the top of the architecture's 60 to 70 ohm range
* (qline holds there): the line's own shunt capacitance (l/z0^2, half at each end) raises
* the real part of the source the base sees (away from Sdd11's match) and lowers its
* reactance (away from the noise match too); at 70 ohm it is 27% less than at 60 ohm. The
* length trades NF at slow, 85 C (the line's loss, qline 15 there; NF is least, 10.10 dB,
* at 66 to 70 pH) against Sdd11 at fast, 2.625 V, -20 C: 66 pH reads NF 10.10 dB and Sdd11
* -6.8 dB, 72 pH NF 10.11 dB and Sdd11 -7.72 dB (below the 60 fF, 73 pH, 60 ohm network's
* worst, -7.55 dB).
* A shunt element (a capacitance at the port, at m or at the base; an inductance at the
* port) only moves along that trade or loses on both: tried, none kept.
xlip m_p b_p gnd tline l=72p z0=70
xlin m_n b_n gnd tline l=72p z0=70
* Collector shunt lines, 51.3 pH, to vloc: with the 12.6 fF series MIM, the network to the
* first gain stage's base. Its centre, a little under the gain stages', puts the input
* stage's own gain at slow, 85 C nearer 140 GHz, where the noise figure is judged: 51.3
* against 50.7 pH takes NF there from 10.00 to 9.96 dB for 0.02 dB of band (with the gain
* stages' 51.9 pH; cells/stage_gain.spice).
xlop c_p lop_p gnd tline l=51.3p
xlon c_n lop_n gnd tline l=51.3p
* 0 V sources in series with the shunt lines at vloc: each half's collector current
* (the output MIM blocks DC), read as i(v.xdut...vic_p) by the power bench; a DC short, no RF effect.
vic_p vloc lop_p 0
vic_n vloc lop_n 0
* CB base loop to the 300 fF unit, and the unit's return.
xlfp cb_p cu_p lfb l={l_cb+l_strip+1e-15}
xlfn cb_n cu_n lfb l={l_cb+l_strip+1e-15}
xlcgp cg_p gnd lfb l={l_cg}
xlcgn cg_n gnd lfb l={l_cg}
* The emitter bypass: emitter to its plate, and the plate's return to the plane.
xletp e_p et_p lfb l={l_et}
xletn e_n et_n lfb l={l_et}
xlegp eg_p gnd lfb l={l_eg}
xlegn eg_n gnd lfb l={l_eg}
* The cascode node: Q1's collector to Q2's emitter.
xlxep x_p xe_p lfb l={l_xe}
xlxen x_n xe_n lfb l={l_xe}
* C1's return to the plane.
xlvg vg gnd lfb l={l_vg}
.ends stage_input
