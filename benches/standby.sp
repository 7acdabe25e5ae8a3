* standby: the enable pin's states, from one transient with no RF (ports terminated in
* 50 ohm): the supply ramps with en at 0 V and iref at 0 (standby), then en and iref rise
* together (0.1 ns edges) and the amplifier wakes; later en sits at VCC/2, first with iref
* on, then with iref off; last en is at 0 V with iref on. Every current is read from this
* transient (a failed operating point would leave a bias metastable, tool notes).
*   0 to 20 ns    supply ramp, en 0 V, iref 0
*   30 to 40 ns   standby: standby_ua, the supply current (en low, iref 0)
*   40 ns         en to VCC and iref to its law (ton): the wake-up
*   110 to 120 ns the settled values (70 ns after ton: the HBTs' thermal pole, about 5 ns,
*                 has settled fourteen times over)
*   120 ns        en to VCC/2, iref on: 150 to 160 ns, en_mid_on_ma and its branches
*   160 ns        iref off, en at VCC/2: 190 to 200 ns, en_mid_off_ua
*   200 ns        en to 0 V, iref on: 230 to 240 ns, en_low_iref_on_ma
* Wake-up (design review R26): the time from ton after which each of the nine branch
* currents (the six collector currents, through vic_p / vic_n of each stage level, and
* the three dividers' currents, through each stage level's vdiv) stays within 10% of its
* settled value and each stage's vcb within 1% of its own: wake_ns is the largest of them.
* Each is the last crossing of its band between ton and the settled window. A branch that
* has not settled there crosses late and gives a long time; one that never leaves its
* band after ton (none can: every current starts at 0) would fail its search.
* After the electrical settling the branch currents drift a few percent more with the
* npn13G2 self-heating (rth x cth, one pole of about 5 ns): drift_10ns_pct is the largest
* branch's remaining distance from its settled value 10 ns after ton, stated apart from
* wake_ns in the datasheet.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 iref27=1.4m ton=40n
vsup src 0 pwl(0 0 20n {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
* en: 0 V, VCC from ton, VCC/2 from 120 ns, 0 V from 200 ns (0.1 ns edges).
ven en 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd} 120n {vdd} 120.1n {vdd/2} 200n {vdd/2} 200.1n 0)
* iref: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, from ton to 160 ns and
* again from 200 ns (0.1 ns edges).
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2*(max(0,min((time-ton)/0.1n,1))
+ - max(0,min((time-160n)/0.1n,1)) + max(0,min((time-200n)/0.1n,1)))
xdut in_p in_n out_p out_n vcc iref en 0 hogdband
r1 in_p 0 50
r2 in_n 0 50
r3 out_p 0 50
r4 out_n 0 50

.control
set num_threads=1
save i(vsup) @biref[i] v(xdut.xs1.vcb) v(xdut.xs2.vcb) v(xdut.xs3.vcb)
+ i(v.xdut.xs1.vic_p) i(v.xdut.xs1.vic_n) i(v.xdut.xs2.vic_p) i(v.xdut.xs2.vic_n)
+ i(v.xdut.xs3.vic_p) i(v.xdut.xs3.vic_n)
+ i(v.xdut.xs1.vdiv) i(v.xdut.xs2.vdiv) i(v.xdut.xs3.vdiv)
tran 10p 240n 0 50p
let t_on = 40n
meas tran i_standby avg i(vsup) from=30n to=40n
let standby_ua = -i_standby * 1e6
echo "standby_ua = $&standby_ua"
* Wake-up: each branch against its settled value.
let wake = 0
let drift = 0
foreach s 1 2 3
  foreach h p n
    meas tran fin avg i(v.xdut.xs{$s}.vic_{$h}) from=110n to=120n
    let err = abs(i(v.xdut.xs{$s}.vic_{$h}) / fin - 1)
    meas tran tcross when err=0.1 cross=last from=40n to=120n
    meas tran err10 find err at=50n
    let tw = (tcross - t_on) * 1e9
    let e10 = err10 * 100
    echo "wake_ns_s{$s}{$h} = $&tw"
    echo "drift_10ns_pct_s{$s}{$h} = $&e10"
    if tw > wake
      let wake = tw
    end
    if e10 > drift
      let drift = e10
    end
  end
  meas tran fin avg i(v.xdut.xs{$s}.vdiv) from=110n to=120n
  let err = abs(i(v.xdut.xs{$s}.vdiv) / fin - 1)
  meas tran tcross when err=0.1 cross=last from=40n to=120n
  let tw = (tcross - t_on) * 1e9
  echo "wake_ns_div{$s} = $&tw"
  if tw > wake
    let wake = tw
  end
  meas tran fin avg v(xdut.xs{$s}.vcb) from=110n to=120n
  let err = abs(v(xdut.xs{$s}.vcb) / fin - 1)
  meas tran tcross when err=0.01 cross=last from=40n to=120n
  let tw = (tcross - t_on) * 1e9
  echo "wake_ns_vcb{$s} = $&tw"
  if tw > wake
    let wake = tw
  end
end
echo "wake_ns = $&wake"
echo "drift_10ns_pct = $&drift"
* The other states of the pin: en at VCC/2 with iref on and off, en low with iref on.
meas tran i_mid_on avg i(vsup) from=150n to=160n
meas tran i_mid_off avg i(vsup) from=190n to=200n
meas tran i_low_on avg i(vsup) from=230n to=240n
let en_mid_on_ma = -i_mid_on * 1e3
let en_mid_off_ua = -i_mid_off * 1e6
let en_low_iref_on_ma = -i_low_on * 1e3
echo "en_mid_on_ma = $&en_mid_on_ma"
echo "en_mid_off_ua = $&en_mid_off_ua"
echo "en_low_iref_on_ma = $&en_low_iref_on_ma"
meas tran i_on avg i(vsup) from=110n to=120n
let on_ma = -i_on * 1e3
echo "on_ma = $&on_ma"
meas tran vcb_on avg v(xdut.xs1.vcb) from=110n to=120n
meas tran vcb_mid avg v(xdut.xs1.vcb) from=150n to=160n
let dvcb_mid_mv = (vcb_mid - vcb_on) * 1e3
echo "en_mid_dvcb_mv = $&dvcb_mid_mv"
.endc
.end
