* returns_up: design run of design review 10 and R7. The drawn inductances that
* capacitance-only extraction drops (the CB base loop, the strap and the ground return of
* every RF bypass MIM) are stated on the stage level; here all of them are 50% above
* their stated values (kret = 1.5) in the whole amplifier, the input stage alone and a
* gain stage alone, side by side with their own supply, bias and ports (12 ports: 1-4
* chain, 5-8 input stage, 9-12 gain stage). Run at fast, 2.625 V, -20 C by
* `make returns-up`; hogdband.post (returns_up) prints the least mu, dd and cc, of each.
.include cells/lines.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 iref27=1.4m kup=1.5
* One supply feed and bias reference for each circuit, as in the sparam and stage benches.
.subckt feed vcc
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
.ends feed
xf_c vcc_c feed
biref_c 0 iref_c i={iref27}*((temper+273.15)/300.15)**2
xdut in_p in_n out_p out_n vcc_c iref_c 0 hogdband kret={kup}
xf_i vcc_i feed
xpad_i vcc_i 0 cap_cmim w=36u l=36u
biref_i 0 vb_i i={iref27}*((temper+273.15)/300.15)**2
xbias_i vb_i 0 lna_bias
xsi si_ip si_in si_op si_on vcc_i vb_i 0 stage_input kret={kup}
xf_g vcc_g feed
xpad_g vcc_g 0 cap_cmim w=36u l=36u
biref_g 0 vb_g i={iref27}*((temper+273.15)/300.15)**2
xbias_g vb_g 0 lna_bias
xsg sg_ip sg_in sg_op sg_on vcc_g vb_g 0 stage_gain kret={kup}
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50
v5 si_ip 0 dc 0 ac 1 portnum 5 z0 50
v6 si_in 0 dc 0 ac 1 portnum 6 z0 50
v7 si_op 0 dc 0 ac 1 portnum 7 z0 50
v8 si_on 0 dc 0 ac 1 portnum 8 z0 50
v9 sg_ip 0 dc 0 ac 1 portnum 9 z0 50
v10 sg_in 0 dc 0 ac 1 portnum 10 z0 50
v11 sg_op 0 dc 0 ac 1 portnum 11 z0 50
v12 sg_on 0 dc 0 ac 1 portnum 12 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every S_i_j of each circuit's own 4x4 block, over 1 to 300 GHz and 130 to 150 GHz
sp dec 40 1G 300G
wrdata sp_chain_log.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
wrdata sp_input_log.txt s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8
wrdata sp_gain_log.txt s_9_9 s_9_10 s_9_11 s_9_12 s_10_9 s_10_10 s_10_11 s_10_12 s_11_9 s_11_10 s_11_11 s_11_12 s_12_9 s_12_10 s_12_11 s_12_12
sp lin 21 130G 150G
wrdata sp_chain_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
wrdata sp_input_band.txt s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8
wrdata sp_gain_band.txt s_9_9 s_9_10 s_9_11 s_9_12 s_10_9 s_10_10 s_10_11 s_10_12 s_11_9 s_11_10 s_11_11 s_11_12 s_12_9 s_12_10 s_12_11 s_12_12
.endc
.end
