* lna_bias: half-size current mirror for the six common-emitter bases of hogdband, and the
* enable logic of the amplifier (design review R32, R39, R40).
* The reference current iref flows into the iref pin by the interface's law,
* iref = 1.4 mA x (T / 300.15 K)^2. Qref's collector sits on that pin; with en high the
* switch xs1 joins the pin to the cores' bias line vb, so each two-emitter common-emitter
* device (one npn13G2 Nx=2 in every stage), fed from vb through 2 kohm, runs at 2 x iref:
* 2.0, 2.8 and 4.0 mA at -20, 27 and 85 C.
* With en low, xs1 is open: iref (if the user leaves it on) runs in Qref alone, inside the
* IP, and vb is handed to a trickle diode (xqt, fed by xmt, under 1 uA), which keeps the
* six Q1 conducting a little so that each cascode node is defined (design review R39).
* Ports: iref vb en vcc a ab wb gnd. a, ab and wb drive the three dividers' switches
* (cells/lna_cbdiv.spice): a the lower leg (high = on), ab the top leg (low = on), wb the
* mid switch (high = the lower leg's short, the park's level while the bias is off).
* Order of the switches (design review R40, the thresholds): on the way up ab and a
* close the divider first (a few ns), xs1 closes when rel rises and the bias line then
* charges; wb falls only when vb has reached a working VBE (xmdw), so the CB bases sit at
* the mid level (0.745 VCC) until the Q1 conduct. On the way down xs1 opens at once (rel
* falls in two gates) and wb rises, vb drops to the trickle, the bases go to the mid
* level, and the dividers open only after (reqd).
.subckt lna_bias iref vb en vcc a ab wb gnd
* Half size: one emitter against the stages' two.
xqr iref bq eq gnd npn13G2 Nx=1
* Twice the stages' emitter resistor for half the current (two units in series), each unit
* a little shorter than the stages' 20 ohm (l 5.0 um, about 19 ohm): the mirror is centred
* over the corners (design review R27; 0.969 slow, 1.000 tt, 1.035 fast in core.toml's
* one-branch bench before the enable logic, within its 5%).
xre1 eq er gnd rsil w=2u l=5.0u
xre2 er gnd gnd rsil w=2u l=5.0u
* 4 kohm to its base, twice the 2 kohm feeds in the stages for half their base current,
* so the base-current drops (and so the VBE) match.
xrb iref br gnd rppd w=0.5u l=7.6u
* Replica of xs1 in Qref's base feed, for Qref's base current, one twelfth of the six Q1's
* (each twice Qref's): the drop xs1 puts between the pin and vb, so the mirror keeps its
* ratio. Gate at vcc: always on. 3.4 um, under a twelfth of xs1's 48 um: at 4 um the
* branches ran 0.910 of 2 x iref at slow, 2.375 V, 85 C against 0.918 with both switches
* ideal (the power bench, schematic); at 3.4 um the mirror reads as with ideal switches
* at slow, tt and fast within 0.2%.
xs1r br vcc bq gnd sg13_hv_nmos w=3.4u l=0.45u
* Pin capacitance, 14 um square cap_cmim (about 300 fF): holds the pin's node while xs1
* switches (its charge injection, the user's source's own inductance).
xcp iref gnd cap_cmim w=14u l=14u
* The bias line's switch: 48 um in eight fingers, a few ohm against the 2 kohm feeds
* (its drop is matched by xs1r). hv device: its gate swings to VCC, past the thin-oxide
* devices' 1.2 V.
xs1 iref rel vb gnd sg13_hv_nmos w=48u l=0.45u ng=8
* With en low, vb to the trickle diode: 2 um, off while working (gate relb low).
xmvb vb relb vt gnd sg13_hv_nmos w=2u l=0.45u
* Trickle diode, four emitters: each Q1 (two emitters) runs at about half the trickle
* (its VBE is the diode's, less a small drop in its feed).
xqt vt vt gnd gnd npn13G2 Nx=4
* Trickle source: a long hv pmos with its gate at gnd, 0.26 to 0.56 uA over the 12
* points (a saturated current source that needs no reference of its own); it runs into
* vb also while working, under 0.04% of iref there.
xmt vb gnd vcc vcc sg13_hv_pmos w=0.3u l=40u
* Bias-line decoupling, 20 um square cap_cmim (600 fF): holds vb at RF ground so the
* six feeds don't couple the stages through the bias line.
xcd vb gnd cap_cmim w=20u l=20u
* en input, inverted (enb) then buffered (req). The first inverter is skewed (weak pmos,
* strong nmos): en at VCC/2 reads as high (on), as the interface states. Its devices are
* twice the first cut's (0.5 and 2 um): req falls 0.54 ns after en instead of 0.61 ns
* (ff, 85 C, lna_bias alone), so rel and wb follow sooner.
xi1p enb en vcc vcc sg13_hv_pmos w=1u l=1u
xi1n enb en gnd gnd sg13_hv_nmos w=4u l=0.45u
xi2p req enb vcc vcc sg13_hv_pmos w=2u l=0.45u
xi2n req enb gnd gnd sg13_hv_nmos w=1u l=0.45u
* rel (xs1's gate) and relb (xmvb's gate, the work detector's hold): a chain of three
* inverters, each about twice the last, to drive xs1's 48 um gate.
xr0p relbi req vcc vcc sg13_hv_pmos w=2u l=0.45u
xr0n relbi req gnd gnd sg13_hv_nmos w=1u l=0.45u
xr1p rel relbi vcc vcc sg13_hv_pmos w=4u l=0.45u
xr1n rel relbi gnd gnd sg13_hv_nmos w=2u l=0.45u
xr2p relb rel vcc vcc sg13_hv_pmos w=8u l=0.45u
xr2n relb rel gnd gnd sg13_hv_nmos w=4u l=0.45u
* reqd: req, its fall held back 37 to 88 ns (56 ns at tt; ff -20 C to ss 85 C, a run of
* lna_bias alone), its rise a gate late. When en falls,
* wb rises at once and the dividers sit in the mid state while the bias line empties, so
* the CB bases reach 0.745 VCC through the divider (under 1 ns) before both legs open;
* opened at once, the bases were left at the working tap on the park's 0.26 us, and Q1
* reached 1.63 V (fast, 2.625 V, 85 C) as its current fell. dn rises through a weak pmos
* (0.3 um, l 10 um, a few uA) into a 6 um square cap_cmim (about 55 fF).
xd1p dn req vcc vcc sg13_hv_pmos w=0.3u l=10u
xd1n dn req gnd gnd sg13_hv_nmos w=2u l=0.45u
xcdn dn gnd cap_cmim w=6u l=6u
xd2p reqd dn vcc vcc sg13_hv_pmos w=2u l=0.45u
xd2n reqd dn gnd gnd sg13_hv_nmos w=1u l=0.45u
* The dividers' switches: ab, the top switches' gate (low = on), from reqd through one
* inverter (16 um pmos to open the three 30 um top switches quickly, 8 um nmos to close
* them); a, the bottom switches' gate, through two (8/4 um, then 16/8 um). On the way up
* ab falls one gate before a rises, so the top leg leads and the bases never fall below
* the park; on the way down ab rises first and the bases stay at the park's level.
xh1p ab reqd vcc vcc sg13_hv_pmos w=16u l=0.45u
xh1n ab reqd gnd gnd sg13_hv_nmos w=8u l=0.45u
xh2p a1 reqd vcc vcc sg13_hv_pmos w=8u l=0.45u
xh2n a1 reqd gnd gnd sg13_hv_nmos w=4u l=0.45u
xh3p a a1 vcc vcc sg13_hv_pmos w=16u l=0.45u
xh3n a a1 gnd gnd sg13_hv_nmos w=8u l=0.45u
* Work detector: xmdw (8 um, l 1 um) pulls wn low once vb reaches a working VBE (the
* six Q1 conduct); the pull-up xrpu2 (rhigh, about 50 kohm) hangs from req, so with en
* low it draws nothing. Its width sets two ends (docs/failures.md 47): it must hold wn
* under the NOR's threshold where the hv nmos's threshold is highest against vb and the
* pull-up strongest (ss, cold, rhigh at bcs, 2.625 V), and let wn rise when iref falls
* with en high before the Q1 lose their current with the CB bases at the working tap (ff,
* rhigh at wcs, 85 C, 2.625 V). At 6 um the first failed (wn 1.25 V: the dividers held at
* the mid level); in schematic runs of the sparam and standby benches with the width as a
* parameter (not kept) 7 um left wn at 1.06 V there, and at 9 and 12 um the largest VCE
* reached 1.597 and 1.624 V at the second. At 8 um, extracted (the sign-off run): the CB
* bases at 0.851 to 0.885 of the supply at the 20 points (the cb_tap row), the dividers
* leave the working tap 3.8 to 11.8 ns after iref falls (the standby bench's release_ns,
* longest at ff, rhigh at wcs, -20 C), and the largest VCE there is 1.596 V at 85 C.
* w = nor(relbi, wn): high only when the bias line is released and working; relbi is
* the earliest gate after req, so wb rises about 1 ns after en falls.
* wb = not w holds the dividers' mid switches on until then. wb's weak nmos
* (0.5 um, l 1 um) lets the mid switch go slowly: the CB bases rise from the mid level to
* the working tap after the Q1 have their current.
xmdw wn vb gnd gnd sg13_hv_nmos w=8u l=1u
xrpu2 req wn gnd rhigh w=0.5u l=18.4u
xw1p wa relbi vcc vcc sg13_hv_pmos w=2u l=0.45u
xw2p w wn wa vcc sg13_hv_pmos w=2u l=0.45u
xw1n w relbi gnd gnd sg13_hv_nmos w=1u l=0.45u
xw2n w wn gnd gnd sg13_hv_nmos w=1u l=0.45u
xw3p wb w vcc vcc sg13_hv_pmos w=4u l=0.45u
xw3n wb w gnd gnd sg13_hv_nmos w=0.5u l=1u
.ends lna_bias
