* The 4-port R-C network of sp_4port.cir (one transconductance, so S31 != S13, and
* halves that differ, so the modes convert), swept as benches/sparam.sp sweeps the
* amplifier: 1 to 300 GHz at 40 points a decade (sp_log.txt) and 100 to 200 GHz in
* 0.5 GHz steps (sp_band.txt). tests/test_modes.py checks the common mode and the mode
* conversion at 140 GHz against the network's Y matrix built by hand; tests/test_noiseview.py
* writes a noise view from it. Run from a scratch folder: writes both files there.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
V3 p3 0 dc 0 ac 1 portnum 3 z0 50
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
R1 p1 0 200
R2 p2 0 300
R3 p3 0 150
R4 p4 0 120
R13 p1 p3 75
R24 p2 p4 60
R12 p1 p2 500
C4 p4 0 0.5p
* 10 mS from v(p1), flowing out of p3 through the source to ground
G3 p3 0 p1 0 10m
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp dec 40 1G 300G
wrdata sp_log.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
sp lin 201 100G 200G
wrdata sp_band.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
