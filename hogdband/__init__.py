"""hogdband measurement code: Touchstone and ngspice data, mixed mode, stability,
gain masks, worst-corner pick, noise figure and the printed figures of the benches.

Units: frequency in Hz (GHz only where a name says so), gains in dB of |S|,
noise voltage densities in V/sqrt(Hz).

Port order of the amplifier's four single-ended 50 ohm ports:
1 in_p, 2 in_n, 3 out_p, 4 out_n (array indices 0..3). The differential pairs
(1, 2) and (3, 4) are mixed-mode ports 1 and 2 (100 ohm differential, 25 ohm common).
"""
