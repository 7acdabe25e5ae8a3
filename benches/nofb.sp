* nofb: the gain with and without the gain-enhancing strips, for the datasheet (design
* review R14). part = 0 is the whole amplifier, part = 1 the gain stage alone (with its own
* lna_bias, as the stage_gain bench); strip = 0 takes the strips of the gain stages out and
* keeps their drawn loops ("Lfb removed"), strip = 1 is the product. Four 50 ohm ports, .sp
* as the sparam bench; hogdband.post (stage) prints Sdd21 at 140 GHz and the least mu,
* dd and cc, from 100 to 300 GHz. `make nofb` runs it at typical for both parts and both
* strips.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param part=0 strip=0 sel={part}
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, every bench alike.
.param iref27=1.4m
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2
.if (sel == 0)
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband strip={strip}
.else
* The gain stage's local supply: a 2 pF pad capacitor as on the top level.
xcpad vcc 0 cap_cmim w=36u l=36u
* lna_bias enabled (en at the supply); its outputs a, ab, wb hold the divider on.
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_gain strip={strip}
.endif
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
