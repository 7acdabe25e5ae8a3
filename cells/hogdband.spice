* hogdband: 140 GHz differential low-noise amplifier, IHP SG13G2, 2.5 V.
* Three pseudo-differential cascode stages (input, gain, gain), one half-size mirror with
* the enable logic, and the top-level supply rail that couples the stages. 100 ohm
* differential ports.
* iref: the bias reference current into this pin, from the user's bias block, by the
* interface's law iref = 1.4 mA x (T / 300.15 K)^2: 1.0, 1.4, 2.0 mA at -20, 27, 85 C.
* en: enable, a gate input (cells/lna_bias.spice): VCC (or VCC/2) on, 0 V standby. en low
* alone turns every branch off, whatever iref does (iref then runs inside lna_bias, in
* its reference device); the CB bases are parked at 0.745 VCC (cells/lna_cbdiv.spice).
* Tie en to vcc for an amplifier that is always on.
* kret scales the stated drawn inductances of all three stages (cells/stage_gain.spice):
* 1 in the product, 1.5 in the recorded run of design review 10 and R7. strip = 0 takes
* the gain stages' strips out and keeps their drawn loops (the nofb bench, 'Lfb removed').
* dvcb moves every stage's CB bases by dvcb volts from the divider's tap (a DC source in
* each unit's feed, cells/stage_gain.spice): 0 in the product; `make divider-sweep` steps it.
.subckt hogdband in_p in_n out_p out_n vcc iref en gnd kret=1 strip=1 dvcb=0
xbias iref vb en vcc a ab wb gnd lna_bias
* vb: the cores' bias line; a, ab, wb: the dividers' switches (cells/lna_cbdiv.spice).
xs1 in_p in_n a_p a_n v1 vb a ab wb gnd stage_input kret={kret} dvcb={dvcb}
xs2 a_p a_n b_p b_n v2 vb a ab wb gnd stage_gain kret={kret} strip={strip} dvcb={dvcb}
xs3 b_p b_n out_p out_n v3 vb a ab wb gnd stage_gain kret={kret} strip={strip} dvcb={dvcb}
* Supply rail: 30 pH + 0.2 ohm between the pad and each stage tap (architecture, Cells
* and files), and 2 pF of cap_cmim at the pad; the R1-C1 filters are judged against it.
lr1 vcc r1 30p
rr1 r1 v1 0.2
lr2 v1 r2 30p
rr2 r2 v2 0.2
lr3 v2 r3 30p
rr3 r3 v3 0.2
xcpad vcc gnd cap_cmim w=36u l=36u
.ends hogdband
