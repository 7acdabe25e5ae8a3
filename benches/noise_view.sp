* noise_view: hogdband whole amplifier, .noise from 120 to 160 GHz (1 GHz steps) from a
* differential source of impedance zs = rsrc + j (w lsrc - 1 / (w csrc)) into a 100 ohm
* differential load: the noise bench (benches/noise.sp), fed and biased alike, with the
* source knobs of benches/model_noise.sp. hogdband.noiseview runs it from several source
* impedances and fits the amplifier's noise parameters at each frequency. Source and load
* resistors are noisy=0, so the input-referred noise vn,in (V/sqrt(Hz), in series with zs)
* is the amplifier's alone: F = 1 + vn,in^2 / (4 k 290 K Re zs). By hand, it runs at 100 ohm.
.include cells/lines.spice
.include cells/cuts.spice
.include cells/stage_input.spice
.include cells/stage_gain.spice
.include cells/hogdband.spice

.param rsrc=100 lsrc=1f csrc=1n
.param lsup=0.3n rsup=0.3
vsup src 0 {vdd}
lsup src sr {lsup}
rsup sr vcc {rsup}
* Bias reference: the interface's law, iref = 1.4 mA x (T / 300.15 K)^2 (1.0, 1.4, 2.0 mA
* at -20, 27, 85 C), every bench alike.
.param iref27=1.4m
biref 0 iref i={iref27}*((temper+273.15)/300.15)**2
* en tied to the supply: the amplifier always on (the enable pin, cells/hogdband.spice).
xdut in_p in_n out_p out_n vcc iref vcc 0 hogdband
* Differential source: rsrc, lsrc and csrc split between the halves (each half's series
* capacitor is 2 csrc). The port shunts give in_p and in_n their DC path; 1 Gohm,
* noiseless, gives the source's own nodes one behind the series capacitors.
vin s_p s_n dc 0 ac 1
rgs s_n 0 1G noisy=0
rsp s_p t_p {rsrc/2} noisy=0
rsn s_n t_n {rsrc/2} noisy=0
lsp t_p u_p {lsrc/2}
lsn t_n u_n {lsrc/2}
csp u_p in_p {2*csrc}
csn u_n in_n {2*csrc}
rlp out_p 0 50 noisy=0
rln out_n 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out_p, out_n) vin lin 41 120G 160G
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
