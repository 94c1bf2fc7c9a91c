* Clover VCO macro: tri-core, clover inductor, buffer and output bias-T
.subckt clover_vco VDD VSS VTUNE MODE IREF OUT

XCORE P1 P2 P3 VTUNE MODE IREF BUFB VDD VSS tri_core
XL P1 P2 P3 CN VDD clover

* OUTPUT
* CN TUNING
* CN plus the buffer input must resonate the branches' common-mode inductance in the output band,
* which carries the port harmonic currents into CN instead of the port capacitance
XCN CN VSS cap_cmim w=11.15u l=11.15u ; scaled with the branch inductance

* SECOND-HARMONIC TRAP
* Port mismatch leaves a common-mode second harmonic in triple-push, and the CN resonance alone passes
* it only 3 dB below the third. The trap takes it 13 dB below, for about 2 dB of push-push output.
XTR CN VSS cn_trap

XBUF CN COL BUFB VDD VSS buffer
XT COL OUT VDD bias_tee

* SUPPLY DECOUPLING
* About 25 pF across the macro's supply. Each branch carries 25 ohm of rsil, so the bank as a whole
* is about 6 ohm, near the 6.3 ohm characteristic impedance of a 1 nH supply lead against 25 pF.
* An undamped bank rings with the lead near 1 GHz at every MODE edge.
XRD1 VDD D1 VSS rsil w=2u l=6u
XRD2 VDD D2 VSS rsil w=2u l=6u
XRD3 VDD D3 VSS rsil w=2u l=6u
XRD4 VDD D4 VSS rsil w=2u l=6u
XCD1 D1 VSS cap_cmim w=65u l=65u
XCD2 D2 VSS cap_cmim w=65u l=65u
XCD3 D3 VSS cap_cmim w=65u l=65u
XCD4 D4 VSS cap_cmim w=65u l=65u

* WIRE LOADS
* port leads into the clover, about 20 um each, and the CN tap to the buffer
XCW1 P1 VSS cparasitic c=5f
XCW2 P2 VSS cparasitic c=5f
XCW3 P3 VSS cparasitic c=5f
XCW4 CN VSS cparasitic c=8f
XCW5 COL VSS cparasitic c=5f
.ends clover_vco
