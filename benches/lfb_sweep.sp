* lfb_sweep: the gain stage alone, with its networks, against the strip l_strip added to
* the drawn loop (design review 6; the seed paper's Fig. 2 for this design). Run at fast,
* 2.625 V, -20 C by `make lfb-sweep`; the post step prints, for each l_strip, the least mu
* (dd, cc) over 1 to 300 GHz, and k and MSG of Sdd at 140 GHz. Lfb itself is set on the
* core by the paper's rule (`make core-k`); this run shows the stage's margin around it.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_gain.spice

.param lsweep=24p lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
xcpad vcc 0 cap_cmim w=36u l=36u
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
.param iref27=1.4m
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice);
* lna_bias's outputs a, ab, wb hold the stage's divider in its working state.
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_gain l_strip={lsweep}
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.include benches/other_ce.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lpf 0 2 4 5 6 8 10 12 15 20 30
  alterparam lsweep = {$lpf * 1e-12}
  reset
  sp dec 40 1G 300G
  wrdata sweep_lfb_$lpf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
  sp lin 1 140G 140G
  wrdata at140_lfb_$lpf s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
end
.endc
.end
