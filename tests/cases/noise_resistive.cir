* Resistor-only networks of known noise figure, between a 100 ohm source and a
* 100 ohm load, at 290 K (.temp 16.85). Run from a scratch folder; writes
*   noise_series_r.txt    lone 100 ohm series resistor, source and load noisy=0:
*                         inoise = sqrt(4 k T0 100) V/sqrt(Hz), F = 2
*   noise_att.txt         6 dB pi attenuator for 100 ohm, source and load noisy=0:
*                         F = L (NF = 6 dB)
*   noise_att_load.txt    the same attenuator with the load noisy: F = 2 L
.param ldb=6 z0=100
.param kk={10**(ldb/20)}
.param rsh={z0*(kk+1)/(kk-1)} rse={z0*(kk*kk-1)/(2*kk)}
.temp 16.85

Va sa 0 dc 0 ac 1
Rsa sa ia {z0} noisy=0
Ra ia oa 100
Rla oa 0 {z0} noisy=0

Vb sb 0 dc 0 ac 1
Rsb sb ib {z0} noisy=0
Rb1 ib 0 {rsh}
Rb2 ib ob {rse}
Rb3 ob 0 {rsh}
Rlb ob 0 {z0} noisy=0

Vc sc 0 dc 0 ac 1
Rsc sc ic {z0} noisy=0
Rc1 ic 0 {rsh}
Rc2 ic oc {rse}
Rc3 oc 0 {rsh}
Rlc oc 0 {z0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(oa) Va lin 1 140e9 140e9
wrdata noise_series_r.txt inoise_spectrum onoise_spectrum
noise v(ob) Vb lin 1 140e9 140e9
wrdata noise_att.txt inoise_spectrum onoise_spectrum
noise v(oc) Vc lin 1 140e9 140e9
wrdata noise_att_load.txt inoise_spectrum onoise_spectrum
.endc
.end
