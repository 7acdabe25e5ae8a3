* core_k: a stage's cascode core alone against its loop inductance Lfb (design review R1;
* the J-band gain-enhanced cascode paper's rule, section III, design methodology): the
* core (lna_gain; lna_input with incore = 1), its lna_cbdiv, and the put-back inductances
* of the core's cuts as the stage level has them (design review R22), WITHOUT the
* matching lines. Four 50 ohm ports: 1 b_p, 2 b_n (the CE bases), 3 c_p, 4 c_n (the CB
* collectors), each through an ideal 1 nF DC block; the collectors are fed from vloc by
* ideal 1 uH chokes. The cell's input block (in; and m for lna_input) has no line to land
* on here: its free plates are tied to ground by 1 Gohm, so it floats at no load, and the
* base is fed directly.
* The cell also holds each collector's output network: the series MIM to out and, on its
* port side, the 1.1 kohm port shunt. Left floating, that shunt loads the collector
* (about 0.9 mS through the MIM at 140 GHz) and lifts the core's k to about 6 at tt for
* every Lfb: it is the stage's stabilising loss, not the core's. So the core run ties
* out_p, out_n to ground (rout = 1 mohm): the shunt is shorted, and the MIM is a lossless
* shunt capacitance at the collector, which leaves k and MAG as they are (within the
* MIM's 55 mohm). A second pass with rout = 1 Tohm gives the core as the cell loads it
* (figures ending _cell).
* Bias from lna_bias and the interface's iref law, as benches/stage_gain.sp.
*
* Lfb counts the whole loop (architecture, "The gain-enhancing inductor"): the drawn loop
* l_loop = cb + cg (the CB base's link to its 300 fF unit, and the unit's return to the
* plane; the core's cuts cb-cu and cg-gnd, from cells/cuts.spice) and the strip added in
* series with the link cb-cu, never negative. The strip is swept from 0 to 16 pH with
* alterparam (9.2 pH is stage_gain's l_strip, the product's; stage_input's is 0); the deck
* prints l_loop_ph, and the post step (hogdband.post corek) prints Rollet k of Sdd and Scc
* at 132 and 140 GHz and the MAG (or MSG) of Sdd at 140 GHz for each strip, and the
* largest whole loop Lfb = l_loop + strip with k >= 1, with the strip that reaches it.
* Run at tt, 2.5 V, 27 C and at fast, 2.625 V, -20 C by `make core-k`; both cores at three
* corners by `make core-mag`.
.include cells/lines.spice
.include cells/cuts.spice

* The put-back inductances of the chosen core (cells/cuts.spice: gain_* for lna_gain,
* input_* for lna_input), as its stage level states them (kret = 1), and the swept strip.
.param incore=0 core_sel={incore}
.param cut_cb={core_sel == 1 ? input_cb : gain_cb} cut_cg={core_sel == 1 ? input_cg : gain_cg}
.param cut_et={core_sel == 1 ? input_et : gain_et} cut_eg={core_sel == 1 ? input_eg : gain_eg}
.param cut_vg={core_sel == 1 ? input_vg : gain_vg} cut_xe={core_sel == 1 ? input_xe : gain_xe}
.param lstrip=0 rout=1m
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* The stage's local supply: a 2 pF pad capacitor as on the top level.
xcpad vcc 0 cap_cmim w=36u l=36u
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
.param iref27=1.4m
* lna_bias enabled (en tied to the supply): its switch joins the iref pin to the bias
* line vb, and its outputs a, ab, wb hold the divider in its working state.
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce

* The core and its divider, wired as in the stage levels less the lines. incore = 1 puts
* the input stage's core (lna_input, whose input block's inner plate is the port m) in
* its place, for the core MAG of design review R4 (`make core-mag`).
.if (core_sel == 1)
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg 0 lna_input
rmp m_p 0 1G
rmn m_n 0 1G
.else
xcore in_p in_n b_p b_n c_p c_n out_p out_n cb_p cb_n cu_p cu_n cg_p cg_n
+ e_p e_n et_p et_n eg_p eg_n x_p x_n xe_p xe_n vloc vcc vb vg 0 lna_gain
.endif
* The divider's switches from lna_bias (a, ab, wb): on, in its working state.
xdiv vcc vcb cu_p cu_n a ab wb 0 lna_cbdiv
* The gain-enhancing loop: the CB base's link to its unit with the strip in series, and
* the unit's return to the plane.
xlfp cb_p cu_p lfb l={cut_cb+lstrip+1e-15}
xlfn cb_n cu_n lfb l={cut_cb+lstrip+1e-15}
xlcgp cg_p 0 lfb l={cut_cg}
xlcgn cg_n 0 lfb l={cut_cg}
* The emitter bypass: emitter to its plate, and the plate's return to the plane; C1's return.
xletp e_p et_p lfb l={cut_et}
xletn e_n et_n lfb l={cut_et}
xlegp eg_p 0 lfb l={cut_eg}
xlegn eg_n 0 lfb l={cut_eg}
xlvg vg 0 lfb l={cut_vg}
* The cascode node.
xlxep x_p xe_p lfb l={cut_xe}
xlxen x_n xe_n lfb l={cut_xe}
* The drawn loop l_loop = cb + cg in pH, read back by the .control part: a resistor of
* 1 + l_loop ohm on a node of its own (no effect on the circuit).
rlloop nlloop 0 {1 + (cut_cb + cut_cg)*1e12}
* The dangling input block.
rinp in_p 0 1G
rinn in_n 0 1G
* The port side of the cell's output blocks: grounded (core) or open (as the cell loads it).
rop out_p 0 {rout}
ron out_n 0 {rout}
* Ideal chokes from vloc to the collectors, ideal DC blocks to the ports.
lchp vloc c_p 1u
lchn vloc c_n 1u
cb1 b_p p1 1n
cb2 b_n p2 1n
cb3 c_p p3 1n
cb4 c_n p4 1n
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50

.include benches/other_ce.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let lloop = @rlloop[resistance] - 1
echo "l_loop_ph = $&lloop"
foreach spf 0 1 2 3 4 5 6 7 8 9 9.2 10 12 16
  alterparam lstrip = {$spf * 1e-12}
  reset
  sp lin 9 132G 140G
  wrdata corek_strip_$spf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
end
* The same with the port shunts loading the collectors, as the cell does.
alterparam rout = 1e12
foreach spf 0 1 2 3 4 5 6 7 8 9 9.2 10 12 16
  alterparam lstrip = {$spf * 1e-12}
  reset
  sp lin 9 132G 140G
  wrdata corekcell_strip_$spf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
end
.endc
.end
