* stage_input: the input stage alone (stage_input with its own lna_cbdiv), fed by its own
* lna_bias, four 50 ohm ports; .sp as the sparam bench. Stability of the stage alone,
* differential and common mode, 1 to 300 GHz (design review 1), and its gain for the model.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice

.param lsup=0.3n rsup=0.3 kret=1 dvcb=0
* kret scales every put-back inductance of the stage levels (the cuts of cells/cuts.spice:
* the CB base links, the emitter links, the returns of the units, bypass plates and C1;
* not the strip); 1 here. `make returns-up` runs this bench with --at kret=1.5 (design
* review 10, R7, R22). dvcb moves the CB bases by dvcb volts from the divider's tap (0 here;
* `make divider-sweep` runs this bench with --at dvcb=..., design review R27).
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* The stage's local supply: a 2 pF pad capacitor as on the top level.
xcpad vcc 0 cap_cmim w=36u l=36u
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
* ireffac scales the reference from its law: 1 here; the bias steps (`make iref-steps`,
* the bias_steps bench) run this bench at 0.25, 0.5, 0.75 and 1.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice);
* lna_bias's switch joins iref to the bias line vb, and its outputs a, ab, wb hold the
* stage's divider in its working state.
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_input kret={kret} dvcb={dvcb}
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.include benches/other_ce.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 40 1G 300G
wrdata sp_log.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
sp lin 21 130G 150G
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
.endc
.end
