wrdata all with a net saved under a name the netlist lacks
.subckt s a
R1 a b 1k
R2 b 0 1k
.ends
V1 n 0 sin(0 1 1meg)
X1 n s
.control
set wr_vecnames
set wr_singlescale
save v(n) v(x1.b) v(x1_b) i(v1)
tran 10n 1u
wrdata wrdata_all.txt all
.endc
.end
