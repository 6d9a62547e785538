* butterworth_standin: ideal stand-in for lpf3_core in the core_ac bench test
* Each half is a doubly terminated third-order Butterworth LC ladder
* (R = 1k, C1 = C3 = 7.9577p, L2 = 15.915u: cut-off 20 MHz) driven by the
* current into its input node; a VCCS copies the load voltage over R into
* the output, so H(0) = 1/2 and |H| = 1 / (2 sqrt(1 + (f / 20 MHz)^6)).
* Hand figures: gain_db -6.0206, f3db_mhz 20, atten3x_db 10 log10(730) =
* 28.633, peaking_db 0. Bench only, never a signed-off cell. The tests
* change the .param lines: iop and ion push DC current out of OUTP and
* OUTN, and rt below its default puts a series LC trap (1 MHz) across
* each load, a dip under the -3 dB level far below the cut-off.
.subckt lpf3_core VDD VSS INP INN OUTP OUTN IB1 IB2 IB3
Vmid mid VSS 0.6
RsP INP mid 1k
C1P INP mid {c1}
L2P INP XP {l2}
C3P XP mid {c3}
RlP XP mid 1k
GoP OUTP VSS XP mid {gout}
RtP XP TP {rt}
LtP TP UP 10u
CtP UP mid 2.533n
IoP VSS OUTP {iop}
RsN INN mid 1k
C1N INN mid {c1}
L2N INN XN {l2}
C3N XN mid {c3}
RlN XN mid 1k
GoN OUTN VSS XN mid {gout}
RtN XN TN {rt}
LtN TN UN 10u
CtN UN mid 2.533n
IoN VSS OUTN {ion}
Rb1 IB1 VSS 1meg
Rb2 IB2 VSS 1meg
Rb3 IB3 VSS 1meg
.ends lpf3_core
.param c1 = 7.9577p
.param l2 = 15.915u
.param c3 = 7.9577p
.param gout = 1m
.param rt = 1e12
.param iop = 0
.param ion = 0
