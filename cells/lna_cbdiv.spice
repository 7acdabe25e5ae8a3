* lna_cbdiv: switched resistive divider for the common-base bases of one stage, and the
* feeds of its two 300 fF units (the units themselves are drawn in the core, beside the CB
* bases, design review R15). Ports: vcc vcb vcb_p vcb_n a ab wb gnd; the stage level joins
* vcb_p and vcb_n to the units' top plates (the core's cu_p, cu_n); a, ab and wb come from
* lna_bias (cells/lna_bias.spice).
* Three levels of vcb, unloaded (design review R32, R39, R40; the figures here from an
* operating point of this cell alone at tt, 2.5 V, 27 C, ss 2.375 V 85 C and ff 2.625 V -20 C):
*   work  (ab low, a high, wb low): the top leg xst + xrt over the lower leg xrb1 + xrb2
*         + xsw, ratio 0.880 (2.20 V at 2.5 V), the divider sweep's choice (design review
*         R27, `make divider-sweep`, its table in the project's review record); 0.22 mA.
*   mid   (ab low, a high, wb high): xmx shorts xrb2, ratio 0.745, while the bias line is
*         still coming up (or going down): Q1 and Q2 share the supply.
*   park  (ab high, a low, en low): both legs open; the 2 Mohm rhigh pair xrpt/xrpb holds
*         vcb at 0.745 VCC, drawing 0.9 to 1.3 uA. lna_bias's trickle keeps a fraction of
*         a microampere in each cascode, so Q2's VBE is about 0.5 V and the cascode node
*         sits near 0.55 VCC (VCE(Q1) 1.45 V at fast, 2.625 V, 85 C, the standby bench):
*         neither device passes the kit's 1.6 V (vce_max). With leakage alone Q2's VBE
*         would be 0.13 to 0.42 V (design review R39); with the bases at VCC (the design
*         before this one) Q1 reached 2.0 V.
.subckt lna_cbdiv vcc vcb vcb_p vcb_n a ab wb gnd
* Top-leg switch: hv pmos (its source at VCC), 30 um in six fingers, 217 ohm on at tt
* (159 ff, -20 C to 304 ss, 85 C) against the leg's 1.35 kohm; its resistance enters the
* ratio and the divider sweep (design review R40: about -0.19 mV of vcb an ohm), so xrt
* is shortened by it (ratio 0.877 ss, 0.882 ff).
xst tt ab vcc vcc sg13_hv_pmos w=30u l=0.45u ng=6
* The top leg's resistor, l 1.95 um of rppd (it was 2.39 um unswitched): with xst on the
* ratio is 0.880 at tt, 27 C, as before.
xrt tt vcb gnd rppd w=0.5u l=1.95u
* The lower leg in two parts, 3.5 and 6.4 kohm: the upper one alone (xrb2 shorted by
* xmx) gives the mid ratio 0.745 with the top leg.
xrb1 vcb mx gnd rppd w=0.5u l=6.57u
xrb2 mx sw gnd rppd w=0.5u l=12.34u
* Mid switch across xrb2 (gate wb): 4 um, its on-resistance small against 6.4 kohm.
xmx mx wb sw gnd sg13_hv_nmos w=4u l=0.45u
* Lower-leg switch at the foot of the divider (gate a): 30 um in six fingers, 56 ohm on
* at tt (42 to 77); off, its drain sw rises towards vcb (1.96 V at most in the park), over the
* thin-oxide nmos's 1.2 V, hence sg13_hv_nmos (3.3 V).
xsw sw a gnd gnd sg13_hv_nmos w=30u l=0.45u ng=6
* The park: rhigh, 0.51 and 1.49 Mohm (l 187.5 and 547.8 um at w 0.5 um), ratio 0.745,
* the same level as the mid state, so the bases do not move when the switches open. In
* parallel with the working divider it moves the ratio by about -4e-4, which xrt's
* length includes.
xrpt vcc vcb gnd rhigh w=0.5u l=187.5u
xrpb vcb gnd gnd rhigh w=0.5u l=547.8u
* Feeds of the two units, about 400 ohm of rppd each: the CB base current (at most
* about 25 uA) drops under 10 mV. Each unit is fed from the tap vcb through its own
* resistor (second review, case 1): a plain strap between the units would be, in
* differential mode, an inductance from each unit to the virtual ground at vcb, which
* with the 300 fF resonates near 145 GHz (docs/failures.md).
xrfp vcb vcb_p gnd rppd w=0.5u l=0.5u
xrfn vcb vcb_n gnd rppd w=0.5u l=0.5u
.ends lna_cbdiv
