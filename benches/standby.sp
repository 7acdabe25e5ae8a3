* standby: the enable pin's states and every transition between them, from one transient
* with no RF (ports terminated in 50 ohm), from the standby's operating point (design review
* R26, R32, R35, R39, R40). en takes 0 V (L), VCC/2 (M) and VCC (H); iref is off (0) or on
* (1, the interface's law). Edges are 0.1 ns. The supply is at VCC from the start: the
* operating point with en low and iref off is the standby, settled (the supply's ramp and
* the standby current after it are benches/powerup.sp's). Timetable:
*   0 to 0.5 us    L0, the standby's operating point
*   0.5 us         en and iref rise together, L0 -> H1: the wake-up
*   1.0 .. 10.0 us one state each 0.5 us (du), each reached by one change of en or iref:
*                  H0 H1 L1 L0 L1 M1 M0 L0 M0 H0 L0 H0 M0 M1 H1 M1 L1 H1, and L0 at
*                  10 us (en and iref fall together); the run ends at 10.5 us. 0.5 us is
*                  about twice the park's time constant and over a hundred times the
*                  edges' own (their VCE peaks come within about 40 ns).
* Every ordered pair of states that differ in en alone or in iref alone is one of these
* edges (18), and both together in the two directions (L0 -> H1, H1 -> L0).
* What the post step (hogdband.post standby, hogdband/standby.py) reads from the file this
* deck writes and from the run's log:
* - the largest VCE of every HBT in each state, its transition included: Q1 (x - e) and
*   Q2 (c - xe) of the six halves, the cascode node's pieces and the emitters being
*   ports of the cores, and Qref bounded by the iref pin's voltage (its emitter sits
*   above gnd); the trickle diode's VCE is its VBE. vce_max_v is the largest of all.
* - the count of ngspice's SOA warnings (.option warn=1; the kit's HBT model prints
*   "exceeded" with Vce_max 1.6 V) in the run's log, soa_warnings.
* - wake_ns (design review R26): from 0.5 us, the time after which each of the nine branch
*   currents (six collector currents, through vic_p / vic_n of each stage level, and the
*   three dividers' currents, through vdiv) stays within 10% of its value at 0.9 to
*   1.0 us and each stage's vcb within 1% of its own; the largest of them.
* - drift_peak_pct and drift_peak_ns: the HBTs' self-heating after the electrical wake-up:
*   once each collector current has first reached its settled value, its largest distance
*   from it, the largest of the six, and when (from 0.5 us).
* - the supply current in each state (the last 0.1 us of its first visit; L0 at its
*   operating point) and the CB bases' level in the park (vcb over VCC, stage 1).
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice
.option warn=1
* Gear integration and a tighter reltol: the trapezoidal rule stalls on Qref's self-heating
* node when iref steps with en low (its time step collapses).
.option method=gear reltol=1e-4
* Nodesets at the standby's logic levels (en low: req, rel at 0 V; relbi, relb, enb, ab and
* wb at VCC, a at 0 V) and the park (each vcb at 0.745 VCC): they only guide ngspice's
* search for the operating point (the stepping through gmin and the sources failed at fast,
* 2.625 V, 85 C, extracted, with xmdw at 8 um, docs/failures.md 47); the point it finds is
* the circuit's own.
.nodeset v(xdut.xbias.req)=0 v(xdut.xbias.relbi)={vdd} v(xdut.xbias.rel)=0 v(xdut.xbias.relb)={vdd}
+ v(xdut.xbias.enb)={vdd} v(xdut.a)=0 v(xdut.ab)={vdd} v(xdut.wb)={vdd}
+ v(xdut.xs1.vcb)={0.745*vdd} v(xdut.xs2.vcb)={0.745*vdd} v(xdut.xs3.vcb)={0.745*vdd}

* gmin: ngspice's own default (1e-12 S); leakage at gmin sets the parked cascode node
* (design review R39), so `make standby-gmin` runs this bench at 1e-12 and 1e-10 once.
.param lsup=0.3n rsup=0.3 iref27=1.4m ts=0.5u du=0.5u gmin=1e-12
.option gmin={gmin}
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* en: L until ts (0.5 us), then H M L by the timetable (states at ts + k du, du 0.5 us).
ven en 0 pwl(0 0 {ts} 0 {ts+0.1n} {vdd}
+ {ts+3*du} {vdd} {ts+3*du+0.1n} 0 {ts+6*du} 0 {ts+6*du+0.1n} {vdd/2} {ts+8*du} {vdd/2} {ts+8*du+0.1n} 0
+ {ts+9*du} 0 {ts+9*du+0.1n} {vdd/2} {ts+10*du} {vdd/2} {ts+10*du+0.1n} {vdd}
+ {ts+11*du} {vdd} {ts+11*du+0.1n} 0 {ts+12*du} 0 {ts+12*du+0.1n} {vdd}
+ {ts+13*du} {vdd} {ts+13*du+0.1n} {vdd/2} {ts+15*du} {vdd/2} {ts+15*du+0.1n} {vdd}
+ {ts+16*du} {vdd} {ts+16*du+0.1n} {vdd/2} {ts+17*du} {vdd/2} {ts+17*du+0.1n} 0
+ {ts+18*du} 0 {ts+18*du+0.1n} {vdd} {ts+19*du} {vdd} {ts+19*du+0.1n} 0)
* iref: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, times a 0/1 control
* vref (on at ts, off at ts + du, on + 2 du, off + 4, on + 5, off + 7, on + 14, off + 19 du).
vref ctl 0 pwl(0 0 {ts} 0 {ts+0.1n} 1 {ts+1*du} 1 {ts+1*du+0.1n} 0 {ts+2*du} 0 {ts+2*du+0.1n} 1
+ {ts+4*du} 1 {ts+4*du+0.1n} 0 {ts+5*du} 0 {ts+5*du+0.1n} 1 {ts+7*du} 1 {ts+7*du+0.1n} 0
+ {ts+14*du} 0 {ts+14*du+0.1n} 1 {ts+19*du} 1 {ts+19*du+0.1n} 0)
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
tran 0.1n 10.5u 0 10n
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
.endc
.end
