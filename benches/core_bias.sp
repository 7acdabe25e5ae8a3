* core_bias: lna_bias alone, fed iref by the interface's law, with a replica branch
* written here (architecture, Layout; design review R13): one common-emitter position of
* a stage, an npn13G2 Nx=2 with one 20 ohm emitter resistor (rsil w=2u l=5.33u, as in
* cells/lna_gain.spice) to ground, its base fed from vb through 2 kohm of rppd
* (w=0.5u l=3.665u). Its collector is fed from the supply through a 0 V source and a
* common-base npn13G2 Nx=2 whose base sits at 0.856 VCC, as in a stage: with the collector
* on the supply itself (VCE 2.4 to 2.6 V, over the kit's vce_max of 1.6 V) the 2 kohm
* base feed lets avalanche current run out of the base, and IC read 1.83 x (tt) to
* 3.6 x (fast) 2 iref. The mirror is half size (Nx=1, 40 ohm, 4 kohm), so the replica
* should carry 2 x iref: ic_ratio = IC / (2 iref), IC read through the 0 V source (never
* as a voltage across rsil). The idle point comes from a transient that ramps the supply
* and iref from zero (a failed operating point would silently become a transient one).
* lna_bias is enabled (en tied to the supply, as the amplifier always on): its switch joins
* the iref pin to vb, and the replica hangs on vb as the stages' bases do; its outputs to
* the dividers' switches (a, ab, wb) are left unloaded. One replica draws a sixth of the
* six Q1's base current from iref, and through xs1, whose drop xs1r matches for all six:
* vb sits higher than in the amplifier and the ratio reads above the amplifier's.
.param iref27=1.4m
vsup vcc 0 pwl(0 0 20n {vdd})
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, ramped with the supply.
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2*min(time/20n,1)
xdut iref vb vcc vcc a ab wb 0 lna_bias
* Replica branch.
xrbr vb br 0 rppd w=0.5u l=3.665u
xqr cr br er 0 npn13G2 Nx=2
xrer er 0 0 rsil w=2u l=5.33u
vic x cr dc 0
* Cascode device above it, as in the stage: CB npn13G2 Nx=2, base at 0.856 VCC (the
* divider's loaded ratio at slow, 85 C, cells/lna_cbdiv.spice).
vcbb cb 0 pwl(0 0 20n {0.856*vdd})
xq2 vcc cb x 0 npn13G2 Nx=2

.control
set num_threads=1
save vb @biref[i] i(vic)
tran 0.1n 200n
meas tran iref_a avg @biref[i] from=150n to=200n
meas tran ic_a avg i(vic) from=150n to=200n
meas tran vb_v avg v(vb) from=150n to=200n
let ratio = ic_a / (2 * iref_a)
echo "ic_ratio = $&ratio"
echo "vb_v = $&vb_v"
.endc
.end
