* 2-port resistive pi with a shunt C at port 2. Its ngspice 45 wrdata output is
* tests/cases/wrdata_pi_2port.txt (set wr_singlescale, set wr_vecnames), cut to three
* rows, and, without wr_singlescale, garbled_wrdata/no_singlescale.txt; the other
* files in garbled_wrdata/ are that output broken by hand.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 0 150
R2 p1 p2 37.5
R3 p2 0 150
C1 p2 0 1p
.control
set num_threads=1
sp lin 4 1e9 4e9
set wr_singlescale
set wr_vecnames
wrdata sp_pi_2port.txt s_1_1 s_1_2 s_2_1 s_2_2
.endc
.end
