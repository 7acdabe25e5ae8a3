* stage_input: the noise-matched input stage of hogdband, 100 ohm differential in and
* out. Core (lna_input), its own divider (lna_cbdiv), and the lumped elements that the
* drawn core ends on (cells/lines.spice); parameters as stage_gain's. No strip here:
* l_strip = 0, so the CB base reaches its 300 fF unit through the drawn loop alone.
.subckt stage_input in_p in_n out_p out_n vcc vb gnd l_strip=0 kret=1
+ l_loop={5p*kret} l_eg={7p*kret} l_vg={7p*kret}
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb eg_p eg_n vg gnd lna_input
xdiv vcc vcb vcb_p vcb_n gnd lna_cbdiv
* Input series lines, 73 pH (60 ohm), from m to the base: with the 60 fF block, between
* the noise match and the power match (tuned on the extraction at the 12 points).
xlip m_p b_p gnd tline l=73p
xlin m_n b_n gnd tline l=73p
* Collector shunt lines, 50.3 pH, to vloc: with the 12.6 fF series MIM, the network to the
* first gain stage's base.
xlop c_p lop_p gnd tline l=50.3p
xlon c_n lop_n gnd tline l=50.3p
* 0 V sources in series with the shunt lines at vloc: each half's collector current
* (the output MIM blocks DC), read as i(v.xdut...vic_p) by the power bench; a DC short, no RF effect.
vic_p vloc lop_p 0
vic_n vloc lop_n 0
* CB base loop to the 300 fF unit.
xlfp cb_p vcb_p lfb l={l_loop+l_strip+1e-15}
xlfn cb_n vcb_n lfb l={l_loop+l_strip+1e-15}
xlegp eg_p gnd lfb l={l_eg}
xlegn eg_n gnd lfb l={l_eg}
xlvg vg gnd lfb l={l_vg}
.ends stage_input
