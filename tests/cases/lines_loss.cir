* Loss and capacitance of the lumped line models (cells/lines.spice), read by
* tests/test_lines.py. Run from any directory: the include is relative to this deck.
* Each model is driven by a 1 V ac source with its far end grounded; Z = -1/i(V).
.include ../../cells/lines.spice
* The corner parameters that the models' defaults take (sign-off passes them per corner).
.param qline=15 qstrip=5

* strip at its defaults (10 pH, Q 5) and at other values, to show any l, q works
Vs1 s1 0 dc 0 ac 1
Xs1 s1 0 lfb
Vs2 s2 0 dc 0 ac 1
Xs2 s2 0 lfb l=30p q=10
* line series branch: z0 = 1 Mohm makes C = l/z0^2 ~ 5e-23 F, negligible
Vt1 t1 0 dc 0 ac 1
Xt1 t1 0 0 tline l=50p z0=1e6 q=15
* line capacitance: far end open; at 1 GHz Y = jwC (wL is 1e-5 of 1/(wC/2))
Vc1 c1 0 dc 0 ac 1
Xc1 c1 c1b 0 tline

.control
set num_threads=1
foreach t 27 -20
  option temp=$t
  foreach f 1e9 14e9 140e9 280e9 300e9
    ac lin 1 $f $f
    let w = 2*pi*$f
    let zs1 = -1/i(vs1)
    let zs2 = -1/i(vs2)
    let zt1 = -1/i(vt1)
    let yc1 = -i(vc1)
    let rs1 = real(zs1)
    let ls1 = imag(zs1)/w
    let rs2 = real(zs2)
    let ls2 = imag(zs2)/w
    let rt1 = real(zt1)
    let lt1 = imag(zt1)/w
    let cc1 = imag(yc1)/w
    echo "ROW lfb_10p_q5 $t $f $&rs1 $&ls1"
    echo "ROW lfb_30p_q10 $t $f $&rs2 $&ls2"
    echo "ROW tline_50p_q15 $t $f $&rt1 $&lt1"
    echo "CAP tline_50p_z60 $t $f $&cc1"
    destroy all
  end
end
.endc
.end
