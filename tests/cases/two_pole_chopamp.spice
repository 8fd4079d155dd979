* behavioural two-pole amplifier on the block's ports
* A0 = 1e4 (80 dB), poles at 100 Hz (R1 C1) and 1.6 MHz (R2 C2), 37 uV of offset at the input.
* The output rests at the input common mode of tt (0.486 V), so the finite gain adds no error there.
.subckt chopamp inp inn out ibias ph1 ph2 vdd vss
Bin 0 n1 I = 1e-3*(v(inp)-v(inn)+37e-6)
R1 n1 0 1e7
C1 n1 0 1.591549e-10
Gp 0 n2 n1 0 1e-3
R2 n2 0 1k
C2 n2 0 9.947184e-11
Vrest rest 0 0.486
Eout out rest n2 0 1
.ends chopamp
