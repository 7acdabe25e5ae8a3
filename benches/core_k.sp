* core_k: the gain stage's cascode core alone against its loop inductance Lfb (design
* review R1; the J-band gain-enhanced cascode paper's rule, section III, design
* methodology): lna_gain (Q1, Q2, emitter resistors and their bypass), its lna_cbdiv, and
* the CB base loop (Lfb from each CB base to its 300 fF unit, and the ground
* returns of the bypass MIMs as stage_gain has them), WITHOUT the matching lines.
* Four 50 ohm ports: 1 b_p, 2 b_n (the CE bases), 3 c_p, 4 c_n (the CB collectors), each
* through an ideal 1 nF DC block; the collectors are fed from vloc by ideal 1 uH chokes.
* The cell's input block (in, m) has no line to land on here: both plates are tied to
* ground by 1 Gohm, so it floats at no load.
* The cell also holds each collector's output network: the 11 fF series MIM to out and,
* on its port side, the 1.1 kohm port shunt. Left floating, that shunt loads the
* collector (about 0.9 mS through the MIM at 140 GHz) and lifts the core's k to about 6
* at tt for every Lfb: it is the stage's stabilising loss, not the core's. So the core
* run ties out_p, out_n to ground (rout = 1 mohm): the shunt is shorted, and the MIM is
* a lossless shunt capacitance at the collector, which leaves k and MAG as they are
* (within the MIM's 55 mohm). A second pass with rout = 1 Tohm gives the core as the cell
* loads it (figures ending _cell).
* Bias from lna_bias and the interface's iref law, as benches/stage_gain.sp.
* Lfb is swept over 0 to 20 pH with alterparam; the post step (hogdband.post corek) prints
* Rollet k of Sdd and Scc at 132 and 140 GHz and the MAG (or MSG) of Sdd at 140 GHz.
* Run at tt, 2.5 V, 27 C and at fast, 2.625 V, -20 C by `make core-k`.
.include cells/lines.spice

* The loop inductance Lfb (l_loop + l_strip of stage_gain, swept) and the elements that
* stage_gain states beside it (its defaults: ground returns 7 pH for each emitter bypass
* and 7 pH for C1).
.param lsweep=10p l_eg=7p l_vg=7p rout=1m
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* The stage's local supply: a 2 pF pad capacitor as on the top level.
xcpad vcc 0 cap_cmim w=36u l=36u
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
.param iref27=1.4m
biref 0 vb i={iref27}*((temper+273.15)/300.15)**2
xbias vb 0 lna_bias

* The core and its divider, wired as in stage_gain less the lines. incore = 1 puts the
* input stage's core (lna_input, same ports) in its place, for the core MAG of design
* review R4 (`make core-mag`).
.param incore=0 core_sel={incore}
.if (core_sel == 1)
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb eg_p eg_n vg 0 lna_input
.else
xcore in_p in_n m_p m_n b_p b_n c_p c_n out_p out_n cb_p cb_n vloc vcc vb eg_p eg_n vg 0 lna_gain
.endif
xdiv vcc vcb vcb_p vcb_n 0 lna_cbdiv
xlfp cb_p vcb_p lfb l={lsweep+1e-15}
xlfn cb_n vcb_n lfb l={lsweep+1e-15}
xlegp eg_p 0 lfb l={l_eg}
xlegn eg_n 0 lfb l={l_eg}
xlvg vg 0 lfb l={l_vg}
* The dangling input block.
rinp in_p 0 1G
rinn in_n 0 1G
rmp m_p 0 1G
rmn m_n 0 1G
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lpf 0 2 4 5 6 8 8.8 10 12 14 16 20
  alterparam lsweep = {$lpf * 1e-12}
  reset
  sp lin 9 132G 140G
  wrdata corek_lfb_$lpf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
end
* The same with the port shunts loading the collectors, as the cell does.
alterparam rout = 1e12
foreach lpf 0 2 4 5 6 8 8.8 10 12 14 16 20
  alterparam lsweep = {$lpf * 1e-12}
  reset
  sp lin 9 132G 140G
  wrdata corekcell_lfb_$lpf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
end
.endc
.end
