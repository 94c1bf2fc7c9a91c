* Clover inductor: three coupled branches from the ports to CN, and the feed choke from VDD to CN
* Lumped model: the kit has no inductor model, so L, K and R are ideal elements here.
.subckt clover P1 P2 P3 CN VDD

* BRANCHES
* Lb (1 - k) = 34.1 pH per port for every pattern whose port voltages sum to zero. It sets the bottom
* of the push-push band at slow_cold about 0.3 GHz above 75 GHz with the drawn tri_core.
* A series and a parallel loss resistor give Q = 12.5 at 36.7 GHz and above 12 from 28 to 48 GHz.
L1 P1 N1 35.9p
L2 P2 N2 35.9p
L3 P3 N3 35.9p
RS1 N1 CN 0.3307
RS2 N2 CN 0.3307
RS3 N3 CN 0.3307
RP1 P1 CN 206.3
RP2 P2 CN 206.3
RP3 P3 CN 206.3
K12 L1 L2 0.05
K23 L2 L3 0.05
K31 L3 L1 0.05

* FEED CHOKE
* a choke at the output band (113 ohm at 90 GHz, Q = 12 there), so CN stays capacitive and
* series-resonates the branches' common-mode inductance
LF VDD CN 200p
RF VDD CN 1357

* WINDING CAPACITANCE
CP1 P1 0 4f
CP2 P2 0 4f
CP3 P3 0 4f
CCN CN 0 12f
.ends clover
