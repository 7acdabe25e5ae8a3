* standby: the enable pin's states and every transition between them, from one transient
* with no RF (ports terminated in 50 ohm), and a second transient of the power-up alone at
* another time step (design review R32, R35, R39, R40). en takes 0 V (L), VCC/2 (M) and
* VCC (H); iref is off (0) or on (1, the interface's law). Edges are 0.1 ns. Timetable:
*   0 to 10 us     supply ramp (10 us; the power-up the datasheet assumes), L0
*   10 to 20 us    standby L0: the park settles; standby_ua is read from 18 to 20 us
*   20 us          en and iref rise together, L0 -> H1: the wake-up
*   21 .. 39 us    one state a microsecond, each reached by one change of en or iref:
*                  H0 H1 L1 L0 L1 M1 M0 L0 M0 H0 L0 H0 M0 M1 H1 M1 L1 H1, and L0 at 39 us
*                  (en and iref fall together); the run ends at 40 us.
* Every ordered pair of states that differ in en alone or in iref alone is one of these
* edges (18), and both together in the two directions (L0 -> H1, H1 -> L0).
* What the post step (hogdband.post standby) reads from the files this deck writes:
* - the largest VCE of every HBT in each state, its transition included: Q1 (x - e) and
*   Q2 (c - xe) of the six halves, the cascode node's pieces and the emitters being
*   ports of the cores, and Qref bounded by the iref pin's voltage (its emitter sits
*   above gnd); the trickle diode's VCE is its VBE. vce_max_v is the largest of all.
* - the count of ngspice's SOA warnings (.option warn=1; the kit's HBT model prints
*   "exceeded" with Vce_max 1.6 V) in the run's log, soa_warnings.
* - standby_ua: the supply current from 18 to 20 us, with tmax 2 ns (this run) and 0.5 ns
*   (the second transient, 0 to 20 us), both printed; the larger is the figure, and
*   standby_step_spread_pct how far apart they are.
* - powerup_us: from the ramp's end (vcc at 99%) to the last time the supply current leaves 10%
*   of its standby value (or 0.1 uA, the larger band).
* - wake_ns (design review R26): from 20 us, the time after which each of the nine branch
*   currents (six collector currents, through vic_p / vic_n of each stage level, and the
*   three dividers' currents, through vdiv) stays within 10% of its value at 20.9 to
*   21.0 us and each stage's vcb within 1% of its own; the largest of them.
* - drift_peak_pct and drift_peak_ns: the HBTs' self-heating after the electrical wake-up:
*   once each collector current has first reached its settled value, its largest distance
*   from it, the largest of the six, and when (from 20 us).
* - the supply current in each state (L1, M0, M1, H0 in uA or mA, the last microsecond's
*   last 0.2 us) and the CB bases' level in the park (vcb over VCC, stage 1).
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice
.option warn=1
* Gear integration and a tighter reltol: the trapezoidal rule stalls on Qref's self-heating
* node when iref steps with en low (its time step collapses).
.option method=gear reltol=1e-4

* gmin: ngspice's own default (1e-12 S); leakage at gmin sets the parked cascode node
* (design review R39), so `make standby-gmin` runs this bench at 1e-12 and 1e-10 once.
* tramp: the supply's rise time (10 us, the power-up the datasheet states).
.param lsup=0.3n rsup=0.3 iref27=1.4m ts=20u gmin=1e-12 tramp=10u
.option gmin={gmin}
vsup src 0 pwl(0 0 {tramp} {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
* en: L until 20 us, then H M L by the timetable (states at ts + k us).
ven en 0 pwl(0 0 {ts} 0 {ts+0.1n} {vdd}
+ {ts+3u} {vdd} {ts+3u+0.1n} 0 {ts+6u} 0 {ts+6u+0.1n} {vdd/2} {ts+8u} {vdd/2} {ts+8u+0.1n} 0
+ {ts+9u} 0 {ts+9u+0.1n} {vdd/2} {ts+10u} {vdd/2} {ts+10u+0.1n} {vdd}
+ {ts+11u} {vdd} {ts+11u+0.1n} 0 {ts+12u} 0 {ts+12u+0.1n} {vdd}
+ {ts+13u} {vdd} {ts+13u+0.1n} {vdd/2} {ts+15u} {vdd/2} {ts+15u+0.1n} {vdd}
+ {ts+16u} {vdd} {ts+16u+0.1n} {vdd/2} {ts+17u} {vdd/2} {ts+17u+0.1n} 0
+ {ts+18u} 0 {ts+18u+0.1n} {vdd} {ts+19u} {vdd} {ts+19u+0.1n} 0)
* iref: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, times a 0/1 control
* vref (on at ts, off at ts+1, on +2, off +4, on +5, off +7, on +14, off +19 us).
vref ctl 0 pwl(0 0 {ts} 0 {ts+0.1n} 1 {ts+1u} 1 {ts+1u+0.1n} 0 {ts+2u} 0 {ts+2u+0.1n} 1
+ {ts+4u} 1 {ts+4u+0.1n} 0 {ts+5u} 0 {ts+5u+0.1n} 1 {ts+7u} 1 {ts+7u+0.1n} 0
+ {ts+14u} 0 {ts+14u+0.1n} 1 {ts+19u} 1 {ts+19u+0.1n} 0)
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2*v(ctl)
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
save i(vsup) v(iref) v(en) v(vcc)
+ v(xdut.xs1.x_p) v(xdut.xs1.e_p) v(xdut.xs1.c_p) v(xdut.xs1.xe_p)
+ v(xdut.xs1.x_n) v(xdut.xs1.e_n) v(xdut.xs1.c_n) v(xdut.xs1.xe_n)
+ v(xdut.xs2.x_p) v(xdut.xs2.e_p) v(xdut.xs2.c_p) v(xdut.xs2.xe_p)
+ v(xdut.xs2.x_n) v(xdut.xs2.e_n) v(xdut.xs2.c_n) v(xdut.xs2.xe_n)
+ v(xdut.xs3.x_p) v(xdut.xs3.e_p) v(xdut.xs3.c_p) v(xdut.xs3.xe_p)
+ v(xdut.xs3.x_n) v(xdut.xs3.e_n) v(xdut.xs3.c_n) v(xdut.xs3.xe_n)
+ v(xdut.xs1.vcb) v(xdut.xs2.vcb) v(xdut.xs3.vcb)
+ i(v.xdut.xs1.vic_p) i(v.xdut.xs1.vic_n) i(v.xdut.xs2.vic_p) i(v.xdut.xs2.vic_n)
+ i(v.xdut.xs3.vic_p) i(v.xdut.xs3.vic_n)
+ i(v.xdut.xs1.vdiv) i(v.xdut.xs2.vdiv) i(v.xdut.xs3.vdiv)
tran 0.1n 40u 0 2n
wrdata standby_states.txt i(vsup) v(iref) v(en) v(vcc)
+ v(xdut.xs1.x_p) v(xdut.xs1.e_p) v(xdut.xs1.c_p) v(xdut.xs1.xe_p)
+ v(xdut.xs1.x_n) v(xdut.xs1.e_n) v(xdut.xs1.c_n) v(xdut.xs1.xe_n)
+ v(xdut.xs2.x_p) v(xdut.xs2.e_p) v(xdut.xs2.c_p) v(xdut.xs2.xe_p)
+ v(xdut.xs2.x_n) v(xdut.xs2.e_n) v(xdut.xs2.c_n) v(xdut.xs2.xe_n)
+ v(xdut.xs3.x_p) v(xdut.xs3.e_p) v(xdut.xs3.c_p) v(xdut.xs3.xe_p)
+ v(xdut.xs3.x_n) v(xdut.xs3.e_n) v(xdut.xs3.c_n) v(xdut.xs3.xe_n)
+ v(xdut.xs1.vcb) v(xdut.xs2.vcb) v(xdut.xs3.vcb)
+ i(v.xdut.xs1.vic_p) i(v.xdut.xs1.vic_n) i(v.xdut.xs2.vic_p) i(v.xdut.xs2.vic_n)
+ i(v.xdut.xs3.vic_p) i(v.xdut.xs3.vic_n)
+ i(v.xdut.xs1.vdiv) i(v.xdut.xs2.vdiv) i(v.xdut.xs3.vdiv)
destroy all
save i(vsup)
tran 0.1n 20u 0 0.5n
wrdata standby_step.txt i(vsup)
.endc
.end
