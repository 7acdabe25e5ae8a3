* Lumped lines and strips of hogdband (the kit has no inductor model).
* Q is stated at 140 GHz. The series R follows the metal, not a fixed wL/Q
* (design review finding 11): R(f) = R140 sqrt(f / 140 GHz), R140 = 2 pi 140G l / q,
* scaled by (1 + 3.9e-3 (T - 27 C)). Checked by tests/test_lines.py.

* Series inductance l with its metal loss:
*   Z = jw L0 + Ra + (R1 || jw L1) + (R2 || jw L2) + (R3 || jw L3),  Lk = Rk / (2 pi fk).
* Re(Z) tracks R140 sqrt(f/140G) within 2.5 % from 1 to 300 GHz (worst at 1 GHz) and
* equals R140 at 140 GHz. Coefficients from tests/cases/lines_fit.py (two branches
* reached only 8 %). L0 is l less the branches' inductance at 140 GHz, so
* Im(Z)/w = l there; L0 > 0 needs q > 0.63. Below 140 GHz the branches add inductance
* (an R rising as sqrt(f) forces it): at 14 GHz Im(Z)/w = 1.44 l at q 5, 1.15 l at q 15.
* tc1 on every R and branch L scales the loss impedance, so Re(Z) follows the metal at
* any T; L0 (the outer field) carries none. tnom is 27 C.
.subckt lseries a b l=10p q={qstrip}
.param twopi=6.283185307179586
.param r140={twopi*140e9*l/q} ra=0.07191 r1=0.1394 f1=2.992e9 r2=0.374 f2=2.324e10 r3=1.177 f3=1.863e11
.param l0={l - r140/twopi*(r1*f1/(f1**2+140e9**2) + r2*f2/(f2**2+140e9**2) + r3*f3/(f3**2+140e9**2))}
L0 a n1 {l0}
Ra n1 n2 {ra*r140} tc1=3.9e-3
R1 n2 n3 {r1*r140} tc1=3.9e-3
L1 n2 n3 {r1*r140/(twopi*f1)} tc1=3.9e-3
R2 n3 n4 {r2*r140} tc1=3.9e-3
L2 n3 n4 {r2*r140/(twopi*f2)} tc1=3.9e-3
R3 n4 b {r3*r140} tc1=3.9e-3
L3 n4 b {r3*r140/(twopi*f3)} tc1=3.9e-3
.ends lseries

* Line section of inductance l and characteristic impedance z0, pi form:
* C = l / z0^2 split C/2 at each end, series L with its loss between.
* Defaults: 50 pH, 60 ohm, and the corner's line Q, qline (a .param from the sign-off
* corner: 15, 20, 25 at slow, tt, fast), stated for a 60 to 70 ohm line.
.subckt tline a b gnd l=50p z0=60 q={qline}
C1 a gnd {l/z0**2/2}
X1 a b lseries l={l} q={q}
C2 b gnd {l/z0**2/2}
.ends tline

* Strip inductor (the gain-enhancing base inductor Lfb): series L with its loss, no
* shunt C. Defaults: 10 pH and the corner's strip Q, qstrip (4, 5, 7 at slow, tt, fast).
* Ports a b: no ground pin.
.subckt lfb a b l=10p q={qstrip}
X1 a b lseries l={l} q={q}
.ends lfb
