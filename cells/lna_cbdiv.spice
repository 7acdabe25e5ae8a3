* lna_cbdiv: resistive divider for the common-base bases of one stage, and the feeds of
* its two 300 fF units (the units themselves are drawn in the core, beside the CB bases,
* design review R15). vcb sits at about 0.88 VCC unloaded (2.20 V at 2.5 V), set by the
* divider sweep (design review R27, `make divider-sweep`): Q1's VCB about 0.11 V at slow,
* 2.375 V, 85 C (it was 0.005 V at 0.84, Q1 at the edge of saturation), Q2's VCB about
* 0.24 V there, and VCE(Q2) within the kit's 1.6 V (vce_max) with room at every point
* (design review 5). Port order:
* vcc vcb vcb_p vcb_n en gnd; the stage level joins vcb_p and vcb_n to the units' top plates
* (the core's cu_p, cu_n). en is the amplifier's enable: VCC on, 0 V off (standby, with
* iref off: the divider draws nothing and vcb rises to VCC through xrt). Each unit is fed
* from the tap vcb through its own 400 ohm
* (second review, case 1): a plain strap between the units would be, in differential
* mode, an inductance from each unit to the virtual ground at vcb, in parallel with the
* unit: 300 fF with 4 pH resonates at 145 GHz, which put a pole at each CB base and took
* the stages' differential mu to 0.67 on the extraction (docs/failures.md). The resistors
* leave each unit alone at RF and drop under 10 mV of DC.
.subckt lna_cbdiv vcc vcb vcb_p vcb_n en gnd
* About 1.35 and 9.9 kohm of rppd (rppd at tt: 140 ohm of heads and 508 ohm/um at
* w 0.5 um), the lower leg 9.71 kohm of rppd and the switch xsw's 177 ohm: 0.22 mA from
* 2.5 V as before, ratio 0.880 unloaded. The ratio is the
* divider sweep's choice (design review R27; the CB bases moved by a DC source dvcb from
* the old tap at 0.84, extracted, slow 2.375 V 85 C against fast 2.625 V -20 C):
*   dvcb   s21_140  band   NF    VCB(Q1) VCB(Q2)  slow hot;  VCE(Q2) fast cold
*   0      16.40    12.76  10.27 0.005   0.353              1.293
*   +0.10  16.63    12.91  10.19 0.105   0.252              1.194
*   +0.125 16.66    12.90  10.18 0.13    0.23
*   +0.20  16.70    12.82  10.15 0.204   0.151              1.095
*   +0.25  16.67    12.70  10.13 0.254   0.100              1.046
* The band (the row missed at slow hot) is flat within 0.01 dB from +0.075 to +0.14 V
* and falls beyond as Q2 nears saturation; the middle of that plateau, +0.11 V at slow,
* 2.375 V, 85 C, splits the room between Q1 and Q2 (VCB about 0.11 and 0.24 V) and keeps
* mu (least 1.076, gain stage dd, fast cold) unchanged; VCE(Q2) only falls (largest
* 1.32 V before, at slow 2.625 V -20 C). Loaded shift = VCC x 0.040 plus the smaller
* Thevenin source's drop: 1.19 kohm (it was 1.51) moves the tap about 55 mV at
* slow 85 C under the two CB base currents (4 mA branches, beta about 170), so the loaded
* tap rises by about 0.11 V at 2.375 V; core.toml's divider row holds vcb/vcc there.
xrt vcc vcb gnd rppd w=0.5u l=2.39u
* The lower leg, shortened by the switch's on-resistance at tt, 27 C (0.35 um of rppd).
xrb vcb sw gnd rppd w=0.5u l=18.83u
* Enable switch at the foot of the divider: with en low the leg is open and its drain sw
* follows vcb up to VCC, 2.625 V at most, over the thin-oxide nmos's 1.2 V, hence
* sg13_hv_nmos (3.3 V). w 10 um in two 5 um fingers, l 0.45 um (the hv minimum): about
* 177 ohm at tt, 27 C with en at 2.5 V; 128 ohm (ff, -20 C, 2.625 V) to 235 ohm (ss, 85 C,
* 2.375 V) at the corners, against the divider's 9.9 kohm lower leg: its spread moves the
* ratio by 1e-5 per ohm (xrt / (xrt + xrb)^2), under 0.1% (about 1.5 mV of vcb). Off, it
* leaks under 1 pA at 2.625 V. Its drain sits on a node that carries only DC (the units'
* RF ground is their own 300 fF); its gate is the en pin's load.
xsw sw en gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2
* Feeds of the two units, about 400 ohm of rppd each: the CB base current (at most
* about 25 uA) drops under 10 mV.
xrfp vcb vcb_p gnd rppd w=0.5u l=0.5u
xrfn vcb vcb_n gnd rppd w=0.5u l=0.5u
.ends lna_cbdiv
