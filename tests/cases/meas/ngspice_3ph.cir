* three port tones 120 deg apart at 30 GHz, output at 90 GHz (reader case)
V1 p1 0 SIN(0.9 0.8 30G 0 0 0)
V2 p2 0 SIN(0.9 0.8 30G 0 0 -120)
V3 p3 0 SIN(0.9 0.8 30G 0 0 -240)
V4 out 0 SIN(0 0.1 90G 0 0 30)
R1 p1 0 1k
R2 p2 0 1k
R3 p3 0 1k
R4 out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 0.15n 0 0.5p
wrdata ngspice_3ph.txt v(p1) v(p2) v(p3) v(out)
quit
.endc
.end
