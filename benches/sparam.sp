* sparam: hogdband whole amplifier, four 50 ohm ports (100 ohm differential at both ends)
* .sp from 1 to 300 GHz (log) and 100 to 200 GHz (0.5 GHz steps: the peak, its frequency
* and the 3 dB bandwidth, design review R20, resolve on it); headroom from the same
* operating point. Figures are printed by hogdband.post (sparam).
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

* Supply feed: the pad reached through a stated series L and R (bump or short bond),
* so the 2 pF pad capacitor is not shorted by an ideal source (second review, case 4).
.param lsup=0.3n rsup=0.3 kret=1 dvcb=0
* kret scales every put-back inductance of the stage levels (the cuts of cells/cuts.spice:
* the CB base links, the emitter links, the returns of the units, bypass plates and C1;
* not the strip); 1 here. `make returns-up` runs this bench with --at kret=1.5 (design
* review 10, R7, R22). dvcb moves the CB bases by dvcb volts from the divider's tap (0 here;
* `make divider-sweep` runs this bench with --at dvcb=..., design review R27).
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike. ireffac is 1 here; `make iref-sens` runs this bench
* with --at ireffac=0.9,1,1.1, the reference 10% off its law (design review R8), and the
* bias steps (the bias_steps bench, `make iref-steps`) at 0.25, 0.5, 0.75 and 1.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband kret={kret} dvcb={dvcb}
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* headroom and bias of every branch (design review 3, 5, R27): collector, cascode node (Q1's
* collector, Q2's emitter), CE base, CE emitter, CB base;
* the two interstage nodes, which the port shunts hold at 0 V (design review 2);
* each stage's divider tap vcb and its supply tap (v1, v2, v3): the CB bases' level with the
* amplifier on (the working tap, not the mid level that lna_bias's work detector holds
* while the bias line comes up; the cb_tap row)
wrdata op.txt v(xdut.xs1.c_p) v(xdut.xs1.c_n) v(xdut.xs2.c_p) v(xdut.xs2.c_n) v(xdut.xs3.c_p) v(xdut.xs3.c_n) v(xdut.xs1.x_p) v(xdut.xs1.x_n) v(xdut.xs2.x_p) v(xdut.xs2.x_n) v(xdut.xs3.x_p) v(xdut.xs3.x_n) v(xdut.xs1.xe_p) v(xdut.xs1.xe_n) v(xdut.xs2.xe_p) v(xdut.xs2.xe_n) v(xdut.xs3.xe_p) v(xdut.xs3.xe_n) v(xdut.xs1.b_p) v(xdut.xs1.b_n) v(xdut.xs2.b_p) v(xdut.xs2.b_n) v(xdut.xs3.b_p) v(xdut.xs3.b_n) v(xdut.a_p) v(xdut.a_n) v(xdut.b_p) v(xdut.b_n) v(xdut.xs1.e_p) v(xdut.xs1.e_n) v(xdut.xs2.e_p) v(xdut.xs2.e_n) v(xdut.xs3.e_p) v(xdut.xs3.e_n) v(xdut.xs1.cb_p) v(xdut.xs1.cb_n) v(xdut.xs2.cb_p) v(xdut.xs2.cb_n) v(xdut.xs3.cb_p) v(xdut.xs3.cb_n) v(xdut.xs1.vcb) v(xdut.xs2.vcb) v(xdut.xs3.vcb) v(xdut.v1) v(xdut.v2) v(xdut.v3)
sp dec 40 1G 300G
wrdata sp_log.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
sp lin 201 100G 200G
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
.endc
.end
