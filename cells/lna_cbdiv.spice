* lna_cbdiv: resistive divider for the common-base bases of one stage, with its 600 fF.
* vcb sits at about 0.83 VCC (2.07 V at 2.5 V; raised for the 4 mA branches at 85 C):
* VCE(Q1) = vcb - VBE - the emitter resistor's drop stays above 0.6 V at 2.375 V, 85 C,
* and VCE(Q2) stays within the kit's 1.6 V (vce_max) at 2.625 V, -20 C (design review 5). Port order: vcc vcb vcb_p vcb_n gnd.
* The 600 fF is split in two 300 fF units, one beside each common-base base (vcb_p,
* vcb_n); the drawn strap that joins them to the divider tap vcb is a lumped strip on
* the stage level, so its inductance is simulated (second review, case 1).
.subckt lna_cbdiv vcc vcb vcb_p vcb_n gnd
* About 2.0 and 9.4 kohm of rppd: 0.22 mA from 2.5 V, so the Thevenin source (1.7 kohm)
* moves the tap by under 10 mV for the two CB base currents.
xrt vcc vcb gnd rppd w=0.5u l=3.27u
xrb vcb gnd gnd rppd w=0.5u l=18.3u
* Two 14 um square cap_cmim, about 300 fF each.
xcp vcb_p gnd cap_cmim w=14u l=14u
xcn vcb_n gnd cap_cmim w=14u l=14u
.ends lna_cbdiv
