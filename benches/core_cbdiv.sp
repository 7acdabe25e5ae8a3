* core_cbdiv: lna_cbdiv alone (architecture, Layout; design review R13).
* 1. vcb/vcc under the two common-base base currents. The loads are a pair of npn13G2
*    Nx=2 cascode-like devices, as the two CB devices of a stage: base on the divider's
*    tap, collector on the supply, emitter drawn by a sink of 2 x iref (the CE device's
*    current, 2 x 1.4 mA x (T / 300.15 K)^2: 3.99 mA at 85 C), so each base current is
*    what the model's beta makes of it. Their bases sit on vcb_p and vcb_n, the units, which
*    the cell feeds from vcb through its own 400 ohm each, as the CB bases do in a stage. The idle point comes from a transient
*    that ramps the supply, then the sinks (a failed .op would become a transient silently).
* 2. Each 300 fF unit's impedance at 140 GHz: an .ac with a 1 A source into vcb_p, then
*    into vcb_n (|v| in volts = |Z| in ohms). Its operating point has the supply at its
*    ramp's start, 0 V (a source with a DC value would start the transient from it too):
*    the kit's cap_cmim is linear (C and 55 mohm), and the loads' bases are held off at 0 V,
*    so each unit's impedance is the cell's own (the unit, its 400 ohm feed, the divider).
.param iref27=1.4m
vsup vcc 0 pwl(0 0 20n {vdd})
xdut vcc vcb vcb_p vcb_n 0 lna_cbdiv
xq2p vcc vcb_p ep 0 npn13G2 Nx=2
xq2n vcc vcb_n en 0 npn13G2 Nx=2
bsp ep 0 i=2*{iref27}*((temper+273.15)/300.15)**2*max(0,min((time-20n)/20n,1))
bsn en 0 i=2*{iref27}*((temper+273.15)/300.15)**2*max(0,min((time-20n)/20n,1))
iacp 0 vcb_p dc 0 ac 0
iacn 0 vcb_n dc 0 ac 0

.control
set num_threads=1
save vcc vcb vcb_p vcb_n
tran 0.1n 200n
meas tran vcc_v avg v(vcc) from=150n to=200n
meas tran vcb_v avg v(vcb) from=150n to=200n
let ratio = vcb_v / vcc_v
echo "vcb_ratio = $&ratio"
alter @iacp[acmag] = 1
ac lin 1 140G 140G
let zp = mag(v(vcb_p))
echo "zcb_p_ohm = $&zp"
alter @iacp[acmag] = 0
alter @iacn[acmag] = 1
ac lin 1 140G 140G
let zn = mag(v(vcb_n))
echo "zcb_n_ohm = $&zn"
.endc
.end
