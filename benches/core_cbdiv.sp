* core_cbdiv: lna_cbdiv alone (architecture, Layout; design review R13): vcb/vcc under the
* two common-base base currents. The loads are a pair of npn13G2 Nx=2 cascode-like
* devices, as the two CB devices of a stage: base on the divider's feeds, collector on the
* supply, emitter drawn by a sink of 2 x iref (the CE device's current, 2 x 1.4 mA x
* (T / 300.15 K)^2: 3.99 mA at 85 C), so each base current is what the model's beta makes
* of it. Their bases sit on vcb_p and vcb_n, the ends of the cell's two 400 ohm feeds from
* the tap vcb, as the CB bases do in a stage (where the stage level joins vcb_p, vcb_n to
* the 300 fF units' top plates, the core's cu_p, cu_n, and the loop runs from each unit to
* its CB base). The units themselves are drawn in the cores, beside the CB bases (design
* review R15), so their impedance row is the core_units bench's (benches/core_units.sp).
* The idle point comes from a transient that ramps the supply, then the sinks (a failed
* .op would become a transient silently).
.param iref27=1.4m
vsup vcc 0 pwl(0 0 20n {vdd})
* The working state, as lna_bias drives it with en high: a at the supply (lower leg on),
* ab and wb at 0 V (top leg on, mid short off).
xdut vcc vcb vcb_p vcb_n vcc 0 0 0 lna_cbdiv
xq2p vcc vcb_p ep 0 npn13G2 Nx=2
xq2n vcc vcb_n eq 0 npn13G2 Nx=2
bsp ep 0 i=2*{iref27}*((temper+273.15)/300.15)**2*max(0,min((time-20n)/20n,1))
bsn eq 0 i=2*{iref27}*((temper+273.15)/300.15)**2*max(0,min((time-20n)/20n,1))

.control
set num_threads=1
save vcc vcb vcb_p vcb_n
tran 0.1n 200n
meas tran vcc_v avg v(vcc) from=150n to=200n
meas tran vcb_v avg v(vcb) from=150n to=200n
let ratio = vcb_v / vcc_v
echo "vcb_ratio = $&ratio"
.endc
.end
