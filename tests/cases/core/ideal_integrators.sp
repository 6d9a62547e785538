* ideal_integrators: behavioural stand-ins for integ1, integ2 and integ3
* Each half's input node holds its capacitor to a 0.6 V level; every output
* pair takes gm = 1 mS of that node's voltage out of the node it drives,
* as the real cell's output copies do (an integrator inverts). The lossy
* ends add one output copy's conductance (1k) to their node, the lossless
* middle 1G for a DC path. With C1 = C3 = 7.9577p and C2 = 15.915p the
* wired ladder is the third-order Butterworth of 20 MHz with H(0) = 1/2.
* Bench only, never a signed-off cell.
.subckt integ1 VDD VSS INP INN OUTP OUTN IBIAS
Vmid mid VSS 0.6
CP INP mid 7.9577p
CN INN mid 7.9577p
RP INP mid 1k
RN INN mid 1k
GoP OUTP VSS INP mid 1m
GoN OUTN VSS INN mid 1m
Rb IBIAS VSS 1meg
.ends integ1
.subckt integ2 VDD VSS INP INN OUTP1 OUTN1 OUTP2 OUTN2 IBIAS
Vmid mid VSS 0.6
CP INP mid 15.915p
CN INN mid 15.915p
RP INP mid 1G
RN INN mid 1G
GoP1 OUTP1 VSS INP mid 1m
GoN1 OUTN1 VSS INN mid 1m
GoP2 OUTP2 VSS INP mid 1m
GoN2 OUTN2 VSS INN mid 1m
Rb IBIAS VSS 1meg
.ends integ2
.subckt integ3 VDD VSS INP INN OUTP1 OUTN1 OUTP2 OUTN2 IBIAS
Vmid mid VSS 0.6
CP INP mid 7.9577p
CN INN mid 7.9577p
RP INP mid 1k
RN INN mid 1k
GoP1 OUTP1 VSS INP mid 1m
GoN1 OUTN1 VSS INN mid 1m
GoP2 OUTP2 VSS INP mid 1m
GoN2 OUTN2 VSS INN mid 1m
Rb IBIAS VSS 1meg
.ends integ3
