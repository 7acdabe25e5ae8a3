* power: hogdband supply power at idle, from a transient that ramps the supply and the
* bias reference from zero (a failed operating point would silently become a transient
* one, so the idle point is taken from a real transient). Supply power counts the VCC
* current and the reference current, both drawn from the supply: pdc = vdd (Ivcc + iref).
* Each branch current (the CE device; in the gain stages its two Nx=1 halves) is printed
* against 2 x iref (design review 4).
.include cells/lines.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 iref27=1.4m
vsup src 0 pwl(0 0 20n {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, ramped with the supply.
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2*min(time/20n,1)
xdut in_p in_n out_p out_n vcc iref 0 hogdband
r1 in_p 0 50
r2 in_n 0 50
r3 out_p 0 50
r4 out_n 0 50

.control
set num_threads=1
save i(vsup) v(src) @biref[i] @q.xdut.xs1.xcore.xq1p.qnpn13g2[ic] @q.xdut.xs1.xcore.xq1n.qnpn13g2[ic] @q.xdut.xs2.xcore.xq1pa.qnpn13g2[ic] @q.xdut.xs2.xcore.xq1pb.qnpn13g2[ic] @q.xdut.xs2.xcore.xq1na.qnpn13g2[ic] @q.xdut.xs2.xcore.xq1nb.qnpn13g2[ic] @q.xdut.xs3.xcore.xq1pa.qnpn13g2[ic] @q.xdut.xs3.xcore.xq1pb.qnpn13g2[ic] @q.xdut.xs3.xcore.xq1na.qnpn13g2[ic] @q.xdut.xs3.xcore.xq1nb.qnpn13g2[ic]
tran 0.1n 200n
meas tran ivcc avg i(vsup) from=150n to=200n
meas tran vsupply avg v(src) from=150n to=200n
meas tran iref_a avg @biref[i] from=150n to=200n
meas tran ic_s1p avg @q.xdut.xs1.xcore.xq1p.qnpn13g2[ic] from=150n to=200n
meas tran ic_s1n avg @q.xdut.xs1.xcore.xq1n.qnpn13g2[ic] from=150n to=200n
meas tran ic_s2pa avg @q.xdut.xs2.xcore.xq1pa.qnpn13g2[ic] from=150n to=200n
meas tran ic_s2pb avg @q.xdut.xs2.xcore.xq1pb.qnpn13g2[ic] from=150n to=200n
meas tran ic_s2na avg @q.xdut.xs2.xcore.xq1na.qnpn13g2[ic] from=150n to=200n
meas tran ic_s2nb avg @q.xdut.xs2.xcore.xq1nb.qnpn13g2[ic] from=150n to=200n
meas tran ic_s3pa avg @q.xdut.xs3.xcore.xq1pa.qnpn13g2[ic] from=150n to=200n
meas tran ic_s3pb avg @q.xdut.xs3.xcore.xq1pb.qnpn13g2[ic] from=150n to=200n
meas tran ic_s3na avg @q.xdut.xs3.xcore.xq1na.qnpn13g2[ic] from=150n to=200n
meas tran ic_s3nb avg @q.xdut.xs3.xcore.xq1nb.qnpn13g2[ic] from=150n to=200n
let pdc = vsupply * (-ivcc + iref_a) * 1e3
echo "pdc_mw = $&pdc"
let r1p = ic_s1p / (2 * iref_a)
let r1n = ic_s1n / (2 * iref_a)
let r2p = (ic_s2pa + ic_s2pb) / (2 * iref_a)
let r2n = (ic_s2na + ic_s2nb) / (2 * iref_a)
let r3p = (ic_s3pa + ic_s3pb) / (2 * iref_a)
let r3n = (ic_s3na + ic_s3nb) / (2 * iref_a)
echo "branch_ratio_s1p = $&r1p"
echo "branch_ratio_s1n = $&r1n"
echo "branch_ratio_s2p = $&r2p"
echo "branch_ratio_s2n = $&r2n"
echo "branch_ratio_s3p = $&r3p"
echo "branch_ratio_s3n = $&r3n"
.endc
.end
