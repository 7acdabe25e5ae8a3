* iref_sens: the gain's change for a bias reference 10% off its law (design review R8):
* the sparam bench's circuit (whole amplifier, four 50 ohm ports), with iref scaled by
* ireffac = 0.9, 1 and 1.1 (alterparam, reset). .sp at 140 GHz alone and over the band,
* 132 to 148 GHz in 1 GHz steps. hogdband.post (iref) prints Sdd21 at 140 GHz
* (s21_140_db_iref90, _iref100, _iref110), the least over the band, and the changes;
* the deck prints the collector current of stage 1's and stage 2's p half at each iref
* (through the stage level's 0 V source vic_p) to show that the bias moved.
* Run at tt, 2.5 V, 27 C and at slow, 2.375 V, 85 C by `make iref-sens`.
.include cells/lines.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

* Supply feed: the pad reached through a stated series L and R (bump or short bond),
* so the 2 pF pad capacitor is not shorted by an ideal source (second review, case 4).
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike, here times ireffac.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
xdut in_p in_n out_p out_n vcc iref 0 hogdband
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach pct 90 100 110
  alterparam ireffac = {$pct / 100}
  reset
  op
  let ic1 = i(v.xdut.xs1.vic_p) * 1e3
  let ic2 = i(v.xdut.xs2.vic_p) * 1e3
  echo "ic_s1p_ma_iref$pct = $&ic1"
  echo "ic_s2p_ma_iref$pct = $&ic2"
  sp lin 1 140G 140G
  wrdata at140_iref_$pct s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
  sp lin 17 132G 148G
  wrdata band_iref_$pct s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 
end
.endc
.end
