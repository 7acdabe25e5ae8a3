* noise: hogdband whole amplifier, .noise at 140 GHz from a 100 ohm differential source
* into a 100 ohm differential load. Source and load resistors are noisy=0, so ngspice's
* input-referred noise vn,in (V/sqrt(Hz)) holds the amplifier's noise alone:
* F = 1 + vn,in^2 / (4 k 290 K 100 ohm) (design review 13), computed by hogdband.post.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param lsup=0.3n rsup=0.3 dvcb=0
* dvcb moves the CB bases by dvcb volts from the divider's tap (0 here; `make divider-sweep`
* runs this bench with --at dvcb=..., design review R27).
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
* ireffac scales the reference from its law: 1 here; the bias steps (`make iref-steps`,
* the bias_steps bench) run this bench at 0.25, 0.5, 0.75 and 1.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband dvcb={dvcb}
* Differential source, 50 ohm a side; the port shunts give its nodes their DC path.
vin s_p s_n dc 0 ac 1
rsp s_p in_p 50 noisy=0
rsn s_n in_n 50 noisy=0
rlp out_p 0 50 noisy=0
rln out_n 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vin lin 1 140G 140G
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
