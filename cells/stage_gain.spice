* stage_gain: one gain-enhanced cascode stage of hogdband (stages 2 and 3 are this one
* cell, design review R11), 100 ohm differential in and out. Core (lna_gain), its own
* divider (lna_cbdiv), the lumped lines and strips (cells/lines.spice) and the put-back
* inductances of the core's cuts (design review R22). Lines and strips take their Q from
* the corner (qline, qstrip).
*
* Put-back inductances: each joins the two labelled pieces of one cut of the drawn core,
* through the inductance of the link that the drawing defines there, computed from the
* geometry that layout/draw.py exports by the project's inductance model
* (hogdband/inductance.py; `make inductances` writes cells/cuts.spice, whose gain_* params
* these are). Per half, so none cancels in differential mode (design review R12):
*   l_et  CE emitter e to its bypass plate's top et    l_eg  bypass ground plate eg to the plane
*   l_cb  CB base cb to its 300 fF unit's top cu        l_cg  the unit's ground plate cg to the plane
*   l_xe  the cascode node: Q1's collector x to Q2's emitter xe
*   l_vg  C1's ground plate vg to the plane (shared by the halves)
* kret scales every put-back inductance together: 1 in the product, 1.5 in the recorded
* run of design review 10 and R7 (`make returns-up`).
*
* The gain-enhancing inductor Lfb = l_loop + l_strip (architecture, 'The gain-enhancing
* inductor'): l_loop = l_cb + l_cg, the drawn loop (the CB base's link to its unit, the
* unit, and the unit's return to the plane); l_strip the strip added to it, never
* negative. 'Lfb removed' takes the strip out and keeps the loop: strip = 0 (the nofb
* bench, design review R14; hogdband passes it on). Lfb is the paper's rule on the core:
* the largest loop with the core's k >= 1 at 132 GHz at typical (`make core-k`, recorded
* in docs/runs.md). On this drawing the gain core reaches k = 1 at 132 GHz at tt at
* 11.40 pH (cc; 11.42 pH dd), so Lfb = 11.34 pH: the drawn loop of 2.14 pH and a 9.2 pH
* strip (k 1.01).
.subckt stage_gain in_p in_n out_p out_n vcc vb a ab wb gnd l_strip=9.2p kret=1 strip=1 dvcb=0
+ l_cb={gain_cb*kret} l_cg={gain_cg*kret} l_et={gain_et*kret} l_eg={gain_eg*kret}
+ l_xe={gain_xe*kret} l_vg={gain_vg*kret}
xcore in_p in_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg gnd lna_gain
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
* Collector shunt lines, 51.9 pH (60 ohm), to vloc (the differential AC ground): with the
* 9 fF series MIM and the 4 kohm collector loads, the one network to the next base (or to
* the 50 ohm half-port), its centre set on the extracted core with the input stage's
* collector line (cells/stage_input.spice) for the design point at slow, 2.375 V, 85 C: a
* sweep of both (51.0 to 52.3 pH here by 49.5 to 52.8 pH there, build/signoff/g2 and g3 of
* the design runs recorded in docs/review.md) trades the band against the noise figure,
* and 51.9 with 51.3 pH holds NF 9.96 dB, the band 13.12 dB and s21_140 16.71 dB there.
* The collector node lost 0.40 fF a half in the redraw of design review R17, R23 (2.495 to
* 2.094 fF extracted).
xlop c_p lop_p gnd tline l=51.9p
xlon c_n lop_n gnd tline l=51.9p
* 0 V sources in series with the shunt lines at vloc: each half's collector current
* (the output MIM blocks DC), read as i(v.xdut...vic_p) by the power bench; a DC short, no RF effect.
vic_p vloc lop_p 0
vic_n vloc lop_n 0
* Gain-enhancing loop from each CB base to its 300 fF unit: the drawn link and the strip;
* the unit's return to the plane.
xlfp cb_p cu_p lfb l={l_cb+strip*l_strip+1e-15}
xlfn cb_n cu_n lfb l={l_cb+strip*l_strip+1e-15}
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
.ends stage_gain
