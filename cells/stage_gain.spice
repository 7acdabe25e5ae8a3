* stage_gain: one gain-enhanced cascode stage of hogdband (stages 2 and 3 are this one
* cell, design review R11), 100 ohm differential in and out. Core (lna_gain), its own
* divider (lna_cbdiv), and the lumped elements that the drawn core ends on
* (cells/lines.spice): lines, the gain-enhancing loop and the ground return
* of each RF bypass MIM. Lines and strips take their Q from the corner (qline, qstrip).
*
* The gain-enhancing inductor Lfb = l_loop + l_strip (architecture, "The gain-enhancing
* inductor"): l_loop is the drawn loop's stated inductance (via stack, the 300 fF unit and
* its ground tap), l_strip the strip added to it. "Lfb removed" takes the strip out and
* keeps the loop: strip = 0 (the nofb bench, design review R14; hogdband passes it on).
* Lfb is the paper's rule on the core: the largest loop with the core's k >= 1 at 132 GHz
* at typical. On the extracted core that is 8.87 pH (`make core-k`, recorded in
* docs/review.md), so Lfb = 8.8 pH: 5 pH of drawn loop (the CB base's stub, the unit's
* ground tap, the feed from the core to its unit) and a 3.8 pH strip.
* l_eg, l_vg: drawn ground returns of the emitter bypass MIMs and of C1 (design review
* R7), stated from the drawn geometry; each in series with its MIM's own ground plate,
* per half, so it does not cancel in differential mode (R12). kret scales every stated
* drawn inductance (loop and returns) together: 1 in the product, 1.5 in the recorded
* run of design review 10 and R7 (`make returns-up`).
.subckt stage_gain in_p in_n out_p out_n vcc vb gnd l_strip=3.8p kret=1 strip=1
+ l_loop={5p*kret} l_eg={7p*kret} l_vg={7p*kret}
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb eg_p eg_n vg gnd lna_gain
xdiv vcc vcb vcb_p vcb_n gnd lna_cbdiv
* Input series lines, 4.5 pH (60 ohm): from the input block's inner plate m to the base;
* with the 300 fF block nearly a short, the previous stage's network does the matching.
xlip m_p b_p gnd tline l=4.5p
xlin m_n b_n gnd tline l=4.5p
* Collector shunt lines, 51.9 pH (60 ohm), to vloc (the differential AC ground): with the
* 9 fF series MIM and the 4 kohm collector loads, the one network to the next base (or to
* the 50 ohm half-port), its centre set so that the slow, 85 C response peaks near
* 139 GHz on the extracted core (tuned on the extraction at the 12 points).
xlop c_p lop_p gnd tline l=51.9p
xlon c_n lop_n gnd tline l=51.9p
* 0 V sources in series with the shunt lines at vloc: each half's collector current
* (the output MIM blocks DC), read as i(v.xdut...vic_p) by the power bench; a DC short, no RF effect.
vic_p vloc lop_p 0
vic_n vloc lop_n 0
* Gain-enhancing loop from each CB base to its 300 fF unit: drawn loop and strip.
xlfp cb_p vcb_p lfb l={l_loop+strip*l_strip+1e-15}
xlfn cb_n vcb_n lfb l={l_loop+strip*l_strip+1e-15}
* Ground returns of the bypass MIMs (emitter bypasses, C1).
xlegp eg_p gnd lfb l={l_eg}
xlegn eg_n gnd lfb l={l_eg}
xlvg vg gnd lfb l={l_vg}
.ends stage_gain
