* rppd_noise: one kit rppd resistor (about 2 kohm) fed from a noiseless 50 ohm source into
* an open output: its output noise must be its thermal noise, 4 k T R (tool notes: check
* that the poly resistors make thermal noise before trusting an NF).
.lib cornerRES.lib res_typ
.temp 27
vin in 0 dc 1 ac 1
rs in a 50 noisy=0
xr a 0 0 rppd w=0.5u l=3.665u
.control
set num_threads=1
op
let rdc = 1 / (-i(vin)) - 50
echo "rppd_r = $&rdc"
noise v(a) vin lin 1 140G 140G
setplot noise1
let vn = onoise_spectrum
echo "rppd_vn = $&vn"
.endc
.end
