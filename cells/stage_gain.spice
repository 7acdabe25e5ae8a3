* stage_gain: one gain-enhanced cascode stage of hogdband (stages 2 and 3 are this cell),
* 100 ohm differential in and out. Core (lna_gain), its own divider (lna_cbdiv), and the
* lumped lines and strips (cells/lines.spice) that the drawn core ends on.
* l_fb (the Lfb value) is a parameter only so that the datasheet's no-feedback run (l_fb=0) and the
* design sweep of Lfb can use this same cell; the product's value is the default.
.subckt stage_gain in_p in_n out_p out_n vcc vb gnd l_fb=28p
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb gnd lna_gain
xdiv vcc vcb vcb_p vcb_n gnd lna_cbdiv
* Input series lines, 84.5 pH (60 ohm, Q 15): from the DC block's inner plate m to the base.
xlip m_p b_p gnd tline l=84.5p
xlin m_n b_n gnd tline l=84.5p
* Output shunt lines, 58.9 pH: from the collector to vloc, the R1-C1 node (AC ground). Set
* with the split devices so that stage 3's gain least follows its CB devices' area (review 9).
xlop c_p vloc gnd tline l=58.9p
xlon c_n vloc gnd tline l=58.9p
* Gain-enhancing strips Lfb (Q 5) from each CB base to its 300 fF unit. The value stands
* for the whole loop: strip, via stack, MIM and its ground tap (design review 10); the
* drawn loop is stated as 5 pH of it. At fast, 2.625 V, -20 C this stage alone keeps
* mu >= 1.08, dd and cc, up to 30 pH and falls to 1.07 (cc) at 31 pH (benches/lfb_sweep.sp,
* recorded in docs/review.md). 28 pH is the largest value that also holds mu >= 1.05 with
* the drawn loop 50% above its stated 5 pH (30.5 pH): "just short of k = 1".
xlfp cb_p vcb_p lfb l={l_fb+1e-15}
xlfn cb_n vcb_n lfb l={l_fb+1e-15}
* Strap joining the two 300 fF units to the divider tap, 10 pH a half (drawn estimate).
xsp vcb_p vcb lfb l=10p
xsn vcb_n vcb lfb l=10p
.ends stage_gain
