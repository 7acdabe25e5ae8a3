v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hogdband through its symbol at typical (tt, 2.5 V, 27 C), driven as benches/sparam.sp drives it:
four 50 ohm ports (100 ohm differential each side), the supply through lsup 0.3 nH and rsup 0.3 ohm,
iref by the interface's law 1.4 mA x (T / 300.15 K)^2, en tied to vcc (always on).
The symbol includes the delivered netlist, build/views/hogdband.spice (make views).
ngspice needs the kit's OSDI models (the kit's .spiceinit loads them).} 80 -1240 0 0 0.3 0.3 {}
C {hogdband.sym} 700 -400 0 0 {name=xdut}
C {devices/lab_pin.sym} 580 -420 0 0 {name=p1 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 580 -380 0 0 {name=p2 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 820 -420 0 1 {name=p3 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 -380 0 1 {name=p4 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 660 -500 3 0 {name=p5 sig_type=std_logic lab=vcc}
C {devices/lab_pin.sym} 700 -500 3 0 {name=p6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 740 -500 3 0 {name=p7 sig_type=std_logic lab=vcc}
C {devices/gnd.sym} 700 -300 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 300 -400 0 0 {name=V1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 300 -430 0 0 {name=p8 sig_type=std_logic lab=in_p}
C {devices/gnd.sym} 300 -370 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 420 -400 0 0 {name=V2 value="dc 0 ac 1 portnum 2 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 420 -430 0 0 {name=p9 sig_type=std_logic lab=in_n}
C {devices/gnd.sym} 420 -370 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} 980 -400 0 0 {name=V3 value="dc 0 ac 1 portnum 3 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 980 -430 0 0 {name=p10 sig_type=std_logic lab=out_p}
C {devices/gnd.sym} 980 -370 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 1100 -400 0 0 {name=V4 value="dc 0 ac 1 portnum 4 z0 50" savecurrent=false}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=p11 sig_type=std_logic lab=out_n}
C {devices/gnd.sym} 1100 -370 0 0 {name=l5 lab=GND}
C {devices/vsource.sym} 300 -650 0 0 {name=Vsup value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} 300 -680 0 0 {name=p12 sig_type=std_logic lab=src}
C {devices/gnd.sym} 300 -620 0 0 {name=l6 lab=GND}
C {devices/ind.sym} 420 -650 0 0 {name=Lsup value=0.3n m=1 footprint=1206 device=inductor}
C {devices/lab_pin.sym} 420 -680 0 0 {name=p13 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 420 -620 0 0 {name=p14 sig_type=std_logic lab=sr}
C {devices/res.sym} 540 -650 0 0 {name=Rsup value=0.3 m=1 footprint=1206 device=resistor}
C {devices/lab_pin.sym} 540 -680 0 0 {name=p15 sig_type=std_logic lab=sr}
C {devices/lab_pin.sym} 540 -620 0 0 {name=p16 sig_type=std_logic lab=vcc}
C {devices/bsource.sym} 860 -650 0 0 {name=Biref VAR=I FUNC="1.4m*((temper+273.15)/300.15)**2" m=1}
C {devices/gnd.sym} 860 -680 2 0 {name=l7 lab=GND}
C {devices/lab_pin.sym} 860 -620 0 0 {name=p17 sig_type=std_logic lab=iref}
C {devices/code_shown.sym} 80 -1100 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="* The kit's corner libraries at tt, as the sign-off runs' header has them
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerMOShv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
.lib $::MODELS_NGSPICE/cornerHBT.lib hbt_typ
.lib $::MODELS_NGSPICE/cornerDIO.lib dio_tt
"}
C {devices/code_shown.sym} 700 -1100 0 0 {name=NGSPICE only_toplevel=true
value="* Typical: tt, 2.5 V, 27 C.
.temp 27
.param vdd=2.5
* qline and qstrip at typical: the tt corner's params in signoff/hogdband.limits.toml
* ([[corner]] tt), the Q of the lumped lines and of the strips at 140 GHz.
.param qline=20 qstrip=5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 1 to 300 GHz as benches/sparam.sp, and 130 to 150 GHz in 1 GHz steps (140 GHz a point)
sp dec 40 1G 300G
wrdata hogdband_tb_sp_log.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 21 130G 150G
wrdata hogdband_tb_sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
"}
