* Output bias-T: choke from VDD to the buffer collector, cap_cmim DC block to the 50 ohm port
.subckt bias_tee C OUT VDD

* CHOKE
* 150 pH resonates with about 20 fF of collector capacitance at 90 GHz; Q = 12 there
LC VDD C 150p
RC VDD C 1020

* DC BLOCK
* 1 pF is 1.8 ohm at 90 GHz against the 50 ohm load
XCB C OUT cap_cmim w=25.6u l=25.6u
.ends bias_tee
