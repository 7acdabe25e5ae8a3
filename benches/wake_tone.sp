* wake_tone: how fast the amplifier's gain comes up after en and iref rise together (a
* design run, no row; `make wake-tone`, recorded in docs/review.md). The standby bench
* (benches/standby.sp) times the branch currents with no RF; the gain also waits on the
* bias nodes' slower tails and the HBTs' self-heating, so here a small 140 GHz tone runs
* through the whole amplifier and hogdband.waketone reads its gain over time.
*   0 to 20 ns   supply ramp 0 to vdd through the feed of standby.sp (lsup, rsup), en at
*                0 V and iref at 0 (standby): the amplifier is off
*   ton (25 ns)  en to vdd and iref to its law (0.1 ns edges, as in standby.sp): the
*                wake-up; 5 ns after the ramp's end, so the pad and the rail have settled
*                and only the enable's own response is seen
*   ton + tpost  the end (60 ns): hogdband.waketone takes the settled gain as the mean
*                over the last 2 ns, and fails the run unless the mean over the 2 ns
*                before it lies within 0.01 dB (printed as gain_drift_db)
* Why tpost is 35 ns and not 15: after its rise (within 1 dB about 4 ns after ton) the
* gain overshoots by about 0.27 dB near ton + 8 ns and comes back with a tail of about
* 12 ns (the HBTs' self-heating and the bias settling with it), seen in a run to ton +
* 60 ns. At ton + 15 ns the gain still stood 0.17 dB over its final value and moved
* 0.03 dB in 2 ns; by ton + 35 ns the tail is down to about 0.03 dB and moves under
* 0.01 dB in 2 ns.
* The tone: a 140 GHz sine from a 100 ohm differential source (50 ohm a side, opposite
* phases, as benches/model_power.sp) of available power pin_dbm = -40 dBm, into 50 ohm a
* side; the amplifier's OP1dB is about 0 dBm at typical (the model's stretch row) and
* its output here about -13 dBm, so the gain read is the small-signal gain. The tone
* runs from t = 0, so nothing starts at ton but en and iref.
* Steps: ngspice chooses its own step, bounded by a cycle over nstep (64: 0.11 ps; the
* bound is what it takes throughout). The trapezoidal rule reads a sine of frequency f as
* the circuit's response at f (1 + (2 pi f h)^2 / 12) for a step h: at 140 GHz 0.45 GHz
* high at a 32nd of a cycle, 0.11 GHz at a 64th, 0.03 GHz at a 128th. Sdd21 rises
* 1.2 dB/GHz at 140 GHz at typical, so the settled gain reads about 0.13 dB high at 64
* (the runs at 32, 64 and 128 gave 28.11, 27.75 and 27.64 dB at ton + 15 ns); the
* settle times moved by 15 ps at most between them (5 ps from 64 to 128). nstep = 128
* takes the bias to about 0.03 dB and doubles the run time.
* Only the part that the post step reads is kept (tstart = ton - 1 ns: the amplifier off,
* then its wake): v(out_p), v(out_n), the source's v(s_p), v(s_n) and the ports' v(in_p),
* v(in_n), linearized to npc = 32 points a cycle (the demodulation needs no more) and
* written to wake_tone.txt in the run folder (about 160000 rows). ton_ns, tpost_ns and
* fin_ghz are printed from the parameters (.csparam), and the post step reads them from
* run.log, so each is stated once, here.
* Run time: 9 min 10 s at tt, 2.5 V, 27 C, extracted, one thread (`make wake-tone`: the
* 60 ns at 0.11 ps steps, about 540000 of them, are nearly all of it).
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 iref27=1.4m
.param ton=25n tpost=35n fin=140G pin_dbm=-40 npc=32 nstep=64
* Open-circuit differential amplitude of the source for its available power into 100 ohm:
* pin = vs^2 / (8 x 100 ohm) (as model_power.sp); 8.9 mV at -40 dBm.
.param vs={sqrt(8*100*1e-3*10**(pin_dbm/10))}
.csparam ton_ns = {ton*1e9}
.csparam tpost_ns = {tpost*1e9}
.csparam fin_ghz = {fin/1e9}
vsup src 0 pwl(0 0 20n {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
* en: 0 V, then VCC from ton (0.1 ns edge).
ven en 0 pwl(0 0 {ton} 0 {ton+0.1n} {vdd})
* iref: 0, then the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, from ton (0.1 ns edge).
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2*max(0,min((time-ton)/0.1n,1))
xdut in_p in_n out_p out_n vcc iref en 0 hogdband
vsp s_p 0 dc 0 sin(0 {vs/2} {fin})
vsn s_n 0 dc 0 sin(0 {-vs/2} {fin})
rsp s_p in_p 50
rsn s_n in_n 50
rlp out_p 0 50
rln out_n 0 50
* tstep: the write-out's grid (npc points a cycle); tstart: nothing is kept before
* ton - 1 ns; tmax: the internal step's bound, a cycle over nstep.
.tran {1/(fin*npc)} {ton+tpost} {ton-1n} {1/(fin*nstep)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(s_p) v(s_n) v(in_p) v(in_n)
run
echo "ton_ns = $&ton_ns"
echo "tpost_ns = $&tpost_ns"
echo "fin_ghz = $&fin_ghz"
linearize v(out_p) v(out_n) v(s_p) v(s_n) v(in_p) v(in_n)
wrdata wake_tone.txt v(out_p) v(out_n) v(s_p) v(s_n) v(in_p) v(in_n)
.endc
.end
