* power: hogdband supply power at idle, from a transient that ramps the supply and the
* bias reference from zero (a failed operating point would silently become a transient
* one, so the idle point is taken from a real transient). Supply power counts the VCC
* current and the reference current, both drawn from the supply: pdc = vdd (Ivcc + iref).
* Beside it, the vcc pin's own current (ivcc_ma, the supply's current at the pin, iref not
* counted: the user's bias block supplies that) and the reference (iref_ma), both in mA
* (design review R36).
* Each branch current is printed against 2 x iref (design review 4). It is read through
* the 0 V source vic_p / vic_n in series with each half's collector shunt line on the
* stage level (cells/stage_*.spice), which carries the CB device's whole collector current
* (the output MIM blocks DC): that is the CE device's collector current less the CB
* device's base current (a fraction of a percent). The stage levels are never extracted,
* so this survives extraction, where merged devices lose the names that @q...[ic] probes
* need (tool notes); no current is read across an rsil, whose sheet resistance moves +-14%.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 iref27=1.4m ireffac=1
vsup src 0 pwl(0 0 20n {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, ramped with the supply.
* ireffac scales it from its law: 1 here; `make iref-steps` runs this bench at 0.25, 0.5, 0.75, 1.
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2*min(time/20n,1)
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband
r1 in_p 0 50
r2 in_n 0 50
r3 out_p 0 50
r4 out_n 0 50

.control
set num_threads=1
save i(vsup) v(src) @biref[i] i(v.xdut.xs1.vic_p) i(v.xdut.xs1.vic_n) i(v.xdut.xs2.vic_p) i(v.xdut.xs2.vic_n) i(v.xdut.xs3.vic_p) i(v.xdut.xs3.vic_n)
tran 0.1n 200n
meas tran ivcc avg i(vsup) from=150n to=200n
meas tran vsupply avg v(src) from=150n to=200n
meas tran iref_a avg @biref[i] from=150n to=200n
meas tran ic_s1p avg i(v.xdut.xs1.vic_p) from=150n to=200n
meas tran ic_s1n avg i(v.xdut.xs1.vic_n) from=150n to=200n
meas tran ic_s2p avg i(v.xdut.xs2.vic_p) from=150n to=200n
meas tran ic_s2n avg i(v.xdut.xs2.vic_n) from=150n to=200n
meas tran ic_s3p avg i(v.xdut.xs3.vic_p) from=150n to=200n
meas tran ic_s3n avg i(v.xdut.xs3.vic_n) from=150n to=200n
let pdc = vsupply * (-ivcc + iref_a) * 1e3
echo "pdc_mw = $&pdc"
let ivcc_ma = -ivcc * 1e3
let iref_ma = iref_a * 1e3
echo "ivcc_ma = $&ivcc_ma"
echo "iref_ma = $&iref_ma"
let r1p = ic_s1p / (2 * iref_a)
let r1n = ic_s1n / (2 * iref_a)
let r2p = ic_s2p / (2 * iref_a)
let r2n = ic_s2n / (2 * iref_a)
let r3p = ic_s3p / (2 * iref_a)
let r3n = ic_s3n / (2 * iref_a)
echo "branch_ratio_s1p = $&r1p"
echo "branch_ratio_s1n = $&r1n"
echo "branch_ratio_s2p = $&r2p"
echo "branch_ratio_s2n = $&r2n"
echo "branch_ratio_s3p = $&r3p"
echo "branch_ratio_s3n = $&r3n"
.endc
.end
