* model_noise: one stage alone for the model's noise (hogdband.model): stage = 1 is the
* input stage, 2 the gain stage, each with its own lna_bias and lna_cbdiv as in the stage
* benches. .noise at 140 GHz from a differential source of impedance
* zs = rsrc + j (w lsrc - 1 / (w csrc)) into a 100 ohm differential load; source and load
* resistors are noisy=0, so the input-referred noise vn,in (V/sqrt(Hz), in series with zs)
* is the stage's alone: F = 1 + vn,in^2 / (4 k 290 K Re zs). The model runs it at five
* source impedances and fits the stage's noise parameters (Fmin, Rn, Yopt) to them. By
* hand, it runs at 100 ohm.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice

.param stage=1 rsrc=100 lsrc=1f csrc=1n
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* The stage's local supply: a 2 pF pad capacitor as on the top level.
xcpad vcc 0 cap_cmim w=36u l=36u
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2, every bench alike.
* ireffac scales the reference from its law: 1 here; the bias steps (`make iref-steps`,
* the bias_steps bench) run this bench at 0.25, 0.5, 0.75 and 1.
.param iref27=1.4m ireffac=1
biref 0 iref i={ireffac*iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice);
* lna_bias's outputs a, ab, wb hold the stage's divider in its working state.
xbias iref vb vcc vcc a ab wb 0 lna_bias
xother vb vrep 0 other_ce
.if (stage == 1)
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_input
.else
xdut in_p in_n out_p out_n vcc vb a ab wb 0 stage_gain
.endif
* Differential source: rsrc, lsrc and csrc split between the halves (each half's series
* capacitor is 2 csrc). 1 Gohm, noiseless, gives the floating source and the gain
* stage's input (which has no shunt of its own) a DC path.
vin s_p s_n dc 0 ac 1
rgs s_n 0 1G noisy=0
rsp s_p t_p {rsrc/2} noisy=0
rsn s_n t_n {rsrc/2} noisy=0
lsp t_p u_p {lsrc/2}
lsn t_n u_n {lsrc/2}
csp u_p in_p {2*csrc}
csn u_n in_n {2*csrc}
rgp in_p 0 1G noisy=0
rgn in_n 0 1G noisy=0
rlp out_p 0 50 noisy=0
rln out_n 0 50 noisy=0

.include benches/other_ce.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vin lin 1 140G 140G
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
