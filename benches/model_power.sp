* model_power: one stage alone for the model's compression (hogdband.model): stage = 1 is
* the input stage, 2 the gain stage, each with its own lna_bias and lna_cbdiv as in the
* stage benches; 0 is the whole amplifier. A 140 GHz sine from a 100 ohm differential
* source (50 ohm a side) of available power pin_dbm, into 100 ohm differential; a short
* transient (ncyc cycles) from the operating point, written on a uniform grid of 64
* points a cycle. The model takes the fundamental of v(out_p) - v(out_n) over the last 10
* cycles: Pout = |V1|^2 / (2 x 100 ohm), and the gain Pout / Pin. It runs this deck at a
* few levels a stage.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param stage=1 pin_dbm=-30 fin=140G ncyc=40
* Open-circuit differential amplitude of the source for its available power into 100 ohm:
* pin = vs^2 / (8 x 100 ohm).
.param vs={sqrt(8*100*1e-3*10**(pin_dbm/10))}
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, every bench alike.
* ireffac scales the reference from its law: 1 here; the bias steps (`make iref-steps`,
* the bias_steps bench) run this bench at 0.25, 0.5, 0.75 and 1.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
* stage = 0 is the whole amplifier (its own mirror and pad capacitor), for the model's
* check against the transistors (`make model-check`).
.if (stage == 0)
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband
.elseif (stage == 1)
* The stage's local supply: a 2 pF pad capacitor as on the top level. lna_bias enabled
* (en at the supply); its outputs a, ab, wb hold the stage's divider on.
xcpad vcc 0 cap_cmim w=36u l=36u
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_input
.else
xcpad vcc 0 cap_cmim w=36u l=36u
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_gain
.endif
vsp s_p 0 dc 0 sin(0 {vs/2} {fin})
vsn s_n 0 dc 0 sin(0 {-vs/2} {fin})
rsp s_p in_p 50
rsn s_n in_n 50
rlp out_p 0 50
rln out_n 0 50
.tran {1/(fin*64)} {ncyc/fin} 0 {1/(fin*64)}

.include benches/other_ce.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
run
linearize v(out_p) v(out_n)
wrdata tran.txt v(out_p) v(out_n)
.endc
.end
