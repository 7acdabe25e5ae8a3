* kick: the whole amplifier with its four ports terminated in 50 ohm, from a supply ramp,
* kicked once differentially, once in common mode and once on the supply, then left to
* ring (second review, case 2: mu at the ports cannot see an internal loop that the
* ports hardly couple to). Each ring ratio is the largest output swing 1.8 to 2.0 ns
* after its kick over the largest 0.02 to 0.22 ns after it; a growing or lasting
* oscillation keeps it near or above 1, a stable circuit decays to nothing.
.include cells/lines.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3
vsup src 0 pwl(0 0 5n {vdd})
lsup src sr {lsup}
rsup sr vcc {rsup}
iref 0 iref pwl(0 0 5n 1m)
xdut in_p in_n out_p out_n vcc iref 0 hogdband
* Kicks: 10 ps, 10 mV pulses in series with the input terminations, opposite (dd) at
* 20 ns and alike (cc) at 23 ns; a 10 ps, 1 mA pulse into the pad (supply) at 26 ns.
vkp in_p tp pwl(0 0 20n 0 20.005n 10m 20.015n 10m 20.02n 0 23n 0 23.005n 10m 23.015n 10m 23.02n 0)
vkn in_n tn pwl(0 0 20n 0 20.005n -10m 20.015n -10m 20.02n 0 23n 0 23.005n 10m 23.015n 10m 23.02n 0)
rtp tp 0 50
rtn tn 0 50
rop out_p 0 50
ron out_n 0 50
isk 0 vcc pwl(0 0 26n 0 26.005n 1m 26.015n 1m 26.02n 0)

.control
set num_threads=1
save v(out_p) v(out_n)
tran 0.5p 28.1n 0 0.5p
let add = abs(v(out_p) - v(out_n))
let acc = abs(v(out_p) + v(out_n)) / 2
meas tran dd_early max add from=20.02n to=20.22n
meas tran dd_late max add from=21.8n to=22n
meas tran cc_early max acc from=23.02n to=23.22n
meas tran cc_late max acc from=24.8n to=25n
meas tran sup_early max acc from=26.02n to=26.22n
meas tran sup_late max acc from=27.8n to=28n
let ring_dd = dd_late / dd_early
let ring_cc = cc_late / cc_early
let ring_supply = sup_late / sup_early
echo "ring_dd = $&ring_dd"
echo "ring_cc = $&ring_cc"
echo "ring_supply = $&ring_supply"
.endc
.end
