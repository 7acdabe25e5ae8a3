* stage_input: the noise-matched input stage of hogdband, 100 ohm differential in and out.
* Core (lna_input), its own divider (lna_cbdiv), and its lumped lines (cells/lines.spice).
.subckt stage_input in_p in_n out_p out_n vcc vb gnd
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb gnd lna_input
xdiv vcc vcb vcb_p vcb_n gnd lna_cbdiv
* Input series lines, 75.2 pH (60 ohm, Q 15), tuned apart from the gain stages.
xlip m_p b_p gnd tline l=75.2p
xlin m_n b_n gnd tline l=75.2p
* Output shunt lines, 58 pH, to vloc: the interstage resonance set on 140 GHz with the split
* devices' collector capacitance, where the gain least follows the CB devices' area (review 9).
xlop c_p vloc gnd tline l=58p
xlon c_n vloc gnd tline l=58p
* No gain-enhancing strip: the CB base loop alone (strip, vias, MIM, ground tap),
* stated as 5 pH, Q 5.
xlfp cb_p vcb_p lfb l=5p
xlfn cb_n vcb_n lfb l=5p
xsp vcb_p vcb lfb l=10p
xsn vcb_n vcb lfb l=10p
.ends stage_input
