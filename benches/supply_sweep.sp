* supply_sweep: the whole amplifier against the inductance of its supply feed (second
* review, case 4): the pad's 2 pF with a bond wire or bump resonates inside 1..300 GHz and
* all three stages share it. Run at fast, 2.625 V, -20 C by `make supply-sweep`; the post
* step prints the least mu (dd, cc) and the 140 GHz gain for each feed inductance (nH).
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsweep=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsweep}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
.param iref27=1.4m
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach lnh 0.001 0.1 0.3 1 2 3
  alterparam lsweep = {$lnh * 1e-9}
  reset
  sp dec 40 1G 300G
  wrdata sweep_lsupnh_$lnh s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
  sp lin 1 140G 140G
  wrdata at140_lsupnh_$lnh s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
end
.endc
.end
