v {xschem version=3.4.7 file_version=1.2
* hogdband: 140 GHz differential LNA, IHP SG13G2. The symbol points at the delivered
* netlist (build/views/hogdband.spice, `make views`), found from this symbol's own folder:
* the stage levels with the extracted leaf cells, as signed off (design review R24).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path hogdband.sym]]/../build/views/hogdband.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 -40 -100 -40 -80 {}
L 4 0 -100 0 -80 {}
L 4 40 -100 40 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in_p dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=in_n dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=out_p dir=out}
B 5 117.5 17.5 122.5 22.5 {name=out_n dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vcc dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=iref dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=en dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=gnd dir=inout}
T {in_p} -95 -26 0 0 0.2 0.2 {}
T {in_n} -95 14 0 0 0.2 0.2 {}
T {out_p} 95 -26 0 1 0.2 0.2 {}
T {out_n} 95 14 0 1 0.2 0.2 {}
T {vcc} -48 -76 0 0 0.2 0.2 {}
T {iref} -8 -76 0 0 0.2 0.2 {}
T {en} 35 -76 0 0 0.2 0.2 {}
T {gnd} -9 62 0 0 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.3 0.3 {}
T {140 GHz LNA} -40 0 0 0 0.2 0.2 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
