* kick: the whole amplifier and each stage alone, ports terminated in 50 ohm, from their
* operating point, kicked once differentially, once in common mode and once on the supply,
* then left to ring (second review, case 2: mu at the ports cannot see an internal loop
* that the ports hardly couple to). Three circuits side by side, each with its own
* supply and bias: the chain (hogdband), the input stage and a gain stage, each stage
* with its own lna_bias and a 2 pF pad as in the stage benches. Each ring ratio is the
* largest output swing 1.8 to 2.0 ns after its kick over the largest 0.02 to 0.22 ns
* after it: a growing or lasting oscillation keeps it near or above 1, a stable circuit
* decays to nothing. ring_dd, ring_cc and ring_supply are printed once for each circuit.
* An oscillating circuit ends the run early (design review R31): the transient stops as
* soon as any output passes +-vbound (0.1 V, single-ended). A passing circuit never comes
* near it: its largest output over the whole run (printed as out_vmax_v) is a few mV at
* every one of the 12 points, its first swing after a kick under 20 mV differential, its
* ringing under 1e-3 of that. An oscillation, which can take minutes of tiny steps to
* 10 ns, then takes seconds, and the run prints for the circuit that passed the bound the
* figure it reached: ring_dd = its largest differential swing over vbound and ring_cc =
* its largest common-mode swing over vbound/2 (whichever is over 1; one must be, since
* |v| > vbound on one output means |dd| > vbound or |cc| > vbound/2), never an old or an
* empty value. The other circuits of an ended run print nothing: they were not run to
* their windows. kick_ended_early (0 or 1) and kick_end_ns say which way the run went.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3

* Supply: vdd through the stated feed, from the operating point (the runs start settled,
* the HBTs' thermal nodes included, where a 20 ns ramp and settling cost most of the run
* once lna_bias's enable logic was in every circuit: docs/failures.md, 45); a 10 ps, 1 mA
* kick into the pad at 8 ns.
.subckt supply vcc
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
isk 0 vcc pwl(0 0 8n 0 8.005n 1m 8.015n 1m 8.02n 0)
.ends supply
* Input terminations with the kicks: 10 ps, 10 mV pulses in series with each 50 ohm,
* opposite (dd) at 2 ns and alike (cc) at 5 ns.
.subckt kicked in_p in_n
vkp in_p tp pwl(0 0 2n 0 2.005n 10m 2.015n 10m 2.02n 0 5n 0 5.005n 10m 5.015n 10m 5.02n 0)
vkn in_n tn pwl(0 0 2n 0 2.005n -10m 2.015n -10m 2.02n 0 5n 0 5.005n 10m 5.015n 10m 5.02n 0)
rtp tp 0 50
rtn tn 0 50
.ends kicked
.subckt loads out_p out_n
rop out_p 0 50
ron out_n 0 50
.ends loads

* The chain.
xsup_c vcc_c supply
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2.
.param iref27=1.4m
biref_c 0 iref_c i={iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc_c iref_c vcc_c 0 hogdband
xk_c in_p in_n kicked
xl_c out_p out_n loads
* The input stage alone. Each stage's lna_bias is enabled (en at its supply) and drives
* its divider's switches (a, ab, wb), as the chain's does.
xsup_i vcc_i supply
xpad_i vcc_i 0 cap_cmim w=36u l=36u
biref_i 0 iref_i i={iref27}*((temper+273.15)/300.15)**2
xbias_i iref_i vb_i vcc_i vcc_i a_i ab_i wb_i 0 lna_bias
xother_i vb_i vrep 0 other_ce
xsi si_ip si_in si_op si_on vcc_i vb_i a_i ab_i wb_i 0 stage_input
xk_i si_ip si_in kicked
xl_i si_op si_on loads
* A gain stage alone.
xsup_g vcc_g supply
xpad_g vcc_g 0 cap_cmim w=36u l=36u
biref_g 0 iref_g i={iref27}*((temper+273.15)/300.15)**2
xbias_g iref_g vb_g vcc_g vcc_g a_g ab_g wb_g 0 lna_bias
xother_g vb_g vrep 0 other_ce
xsg sg_ip sg_in sg_op sg_on vcc_g vb_g a_g ab_g wb_g 0 stage_gain
xk_g sg_ip sg_in kicked
xl_g sg_op sg_on loads

.include benches/other_ce.spice

.control
set num_threads=1
save v(out_p) v(out_n) v(si_op) v(si_on) v(sg_op) v(sg_on)
let vbound = 0.1
foreach n out_p out_n si_op si_on sg_op sg_on
  stop when v($n) > $&vbound
  stop when v($n) < -$&vbound
end
* tmax 2 ps (a 140 GHz period is 7.1 ps): ngspice shortens the step at every kick and
* wherever the outputs move; a settled circuit's late windows then read about 1e-7 of the
* first swing where 0.5 ps read 1e-11, both far under the rows' 0.05.
tran 0.5p 10.1n 0 2p
let tend = time[length(time) - 1]
let tend_ns = tend * 1e9
echo "kick_end_ns = $&tend_ns"
let dd_chain = abs(v(out_p) - v(out_n))
let cc_chain = abs(v(out_p) + v(out_n)) / 2
let dd_input = abs(v(si_op) - v(si_on))
let cc_input = abs(v(si_op) + v(si_on)) / 2
let dd_gain = abs(v(sg_op) - v(sg_on))
let cc_gain = abs(v(sg_op) + v(sg_on)) / 2
let vmax = max(vecmax(abs(v(out_p))), vecmax(abs(v(out_n))))
let vmax = max(vmax, max(vecmax(abs(v(si_op))), vecmax(abs(v(si_on)))))
let vmax = max(vmax, max(vecmax(abs(v(sg_op))), vecmax(abs(v(sg_on)))))
echo "out_vmax_v = $&vmax"
if tend > 10.09e-9
  echo "kick_ended_early = 0"
  foreach c chain input gain
    meas tran dd_early max dd_{$c} from=2.02n to=2.22n
    meas tran dd_late max dd_{$c} from=3.8n to=4n
    meas tran cc_early max cc_{$c} from=5.02n to=5.22n
    meas tran cc_late max cc_{$c} from=6.8n to=7n
    meas tran sup_early max cc_{$c} from=8.02n to=8.22n
    meas tran sup_late max cc_{$c} from=9.8n to=10n
    let ring_dd = dd_late / dd_early
    let ring_cc = cc_late / cc_early
    let ring_supply = sup_late / sup_early
    echo "ring_dd = $&ring_dd"
    echo "ring_cc = $&ring_cc"
    echo "ring_supply = $&ring_supply"
    echo "ring_dd_$c = $&ring_dd"
    echo "ring_cc_$c = $&ring_cc"
    echo "ring_supply_$c = $&ring_supply"
  end
else
  echo "kick_ended_early = 1"
  foreach c chain input gain
    let ring_dd = vecmax(dd_{$c}) / vbound
    let ring_cc = vecmax(cc_{$c}) / (vbound / 2)
    if ring_dd > 1
      echo "ring_dd = $&ring_dd"
      echo "ring_dd_$c = $&ring_dd"
    end
    if ring_cc > 1
      echo "ring_cc = $&ring_cc"
      echo "ring_cc_$c = $&ring_cc"
    end
  end
end
.endc
.end
