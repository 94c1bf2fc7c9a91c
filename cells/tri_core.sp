* Three cores, their port varactors and the bias block
.subckt tri_core P1 P2 P3 VTUNE MODE IREF BUFB VDD VSS

* BIAS
XBIAS IREF MODE VDD VSS BIAS_A BIAS_BC TAIL_A TAIL_BC HOLD EA VBAND VT_TP VT_PP BUFB bias

* CORES
* A across P1-P2 runs in both modes, B and C only in triple-push. Core A is never off, so its
* HOLD resistors go to EA, where the bias block reads the mean emitter level.
XA P1 P2 BIAS_A TAIL_A EA VSS core
XB P2 P3 BIAS_BC TAIL_BC HOLD VSS core
XC P3 P1 BIAS_BC TAIL_BC HOLD VSS core

* VARACTORS
XV1 P1 VTUNE VBAND VT_TP VT_PP VDD VSS varactor
XV2 P2 VTUNE VBAND VT_TP VT_PP VDD VSS varactor
XV3 P3 VTUNE VBAND VT_TP VT_PP VDD VSS varactor
.ends tri_core
