* powerup: the supply's ramp into standby and the standby current after it, from two
* transients with no RF (ports terminated in 50 ohm) at two time steps (design review R35,
* R40). en is at 0 V and iref off throughout. Timetable:
*   0 to 10 us     the supply rises (tramp: 10 us, the rise time the datasheet states)
*   10 to 14 us    standby: the park settles; standby_ua is read from 12 to 14 us
* What the post step (hogdband.post powerup, hogdband/standby.py) reads:
* - the largest VCE of any HBT over the run (Q1 x - e, Q2 c - xe of the six halves, Qref
*   bounded by the iref pin's voltage), vce_max_v, and the count of ngspice's SOA
*   warnings in the run's log (.option warn=1), soa_warnings. While the supply rises the
*   parked CB bases lag it on the park's time constant; a faster rise than 10 us takes
*   the HBTs past the kit's 1.6 V (`make standby-ramp`).
* - standby_ua: the supply current from 12 to 14 us with tmax 10 ns (this run) and 4 ns
*   (the second transient), both printed; the larger is the figure, and
*   standby_step_spread_pct how far apart they are (the standby figure must not be the
*   ramp's displacement current, design review R35). ngspice takes its own short steps at
*   every edge of the sources (their breakpoints), whatever tmax.
* - powerup_us: from the ramp's end (vcc at 99%) to the last time the supply current
*   leaves 10% of its standby value (or 0.1 uA, the larger band); park_ratio, stage 1's
*   vcb over VCC in the standby window.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice
.option warn=1
* Gear integration and a tighter reltol, as benches/standby.sp.
.option method=gear reltol=1e-4

* gmin: ngspice's own default (1e-12 S); `make standby-gmin` runs this bench at 1e-12 and
* 1e-10 once (design review R39).
.param lsup=0.3n rsup=0.3 gmin=1e-12 tramp=10u
.option gmin={gmin}
vsup src 0 pwl(0 0 {tramp} {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
ven en 0 0
* iref off: the user's source at 0 (a current source of nothing into the pin).
iin 0 iref dc 0
xdut in_p in_n out_p out_n vcc iref en 0 hogdband
r1 in_p 0 50
r2 in_n 0 50
r3 out_p 0 50
r4 out_n 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save i(vsup) v(iref) v(vcc)
+ v(xdut.xs1.x_p) v(xdut.xs1.e_p) v(xdut.xs1.c_p) v(xdut.xs1.xe_p)
+ v(xdut.xs1.x_n) v(xdut.xs1.e_n) v(xdut.xs1.c_n) v(xdut.xs1.xe_n)
+ v(xdut.xs2.x_p) v(xdut.xs2.e_p) v(xdut.xs2.c_p) v(xdut.xs2.xe_p)
+ v(xdut.xs2.x_n) v(xdut.xs2.e_n) v(xdut.xs2.c_n) v(xdut.xs2.xe_n)
+ v(xdut.xs3.x_p) v(xdut.xs3.e_p) v(xdut.xs3.c_p) v(xdut.xs3.xe_p)
+ v(xdut.xs3.x_n) v(xdut.xs3.e_n) v(xdut.xs3.c_n) v(xdut.xs3.xe_n)
+ v(xdut.xs1.vcb)
tran 0.1n 14u 0 10n
wrdata powerup.txt i(vsup) v(iref) v(vcc)
+ v(xdut.xs1.x_p) v(xdut.xs1.e_p) v(xdut.xs1.c_p) v(xdut.xs1.xe_p)
+ v(xdut.xs1.x_n) v(xdut.xs1.e_n) v(xdut.xs1.c_n) v(xdut.xs1.xe_n)
+ v(xdut.xs2.x_p) v(xdut.xs2.e_p) v(xdut.xs2.c_p) v(xdut.xs2.xe_p)
+ v(xdut.xs2.x_n) v(xdut.xs2.e_n) v(xdut.xs2.c_n) v(xdut.xs2.xe_n)
+ v(xdut.xs3.x_p) v(xdut.xs3.e_p) v(xdut.xs3.c_p) v(xdut.xs3.xe_p)
+ v(xdut.xs3.x_n) v(xdut.xs3.e_n) v(xdut.xs3.c_n) v(xdut.xs3.xe_n)
+ v(xdut.xs1.vcb)
destroy all
save i(vsup)
tran 0.1n 14u 0 4n
wrdata powerup_step.txt i(vsup)
.endc
.end
