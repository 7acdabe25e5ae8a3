* 4-port R-C network with one transconductance (so S31 != S13), to check what
* ngspice 45 writes with wrdata after .sp; tests/test_touchstone.py builds the same
* network's Y matrix by hand. Run from a scratch folder: writes sp_4port.txt there.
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
sp dec 4 1e8 1e10
set wr_singlescale
set wr_vecnames
wrdata sp_4port.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
