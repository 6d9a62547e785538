* core_thd_known: core_thd's waveform lines on output currents of known harmonics
* Behavioural currents into the two output-holding sources, in opposite
* phase, each with a fundamental a1 at f_sig, harmonics a2 and a3 (phases
* fixed below), a common-mode DC current i_cm and a decaying differential
* part a_decay exp(-time / tau_decay), which the window must not hold. With
* the values below i_outp - i_outn has a fundamental of 2 a1 = 4 uA, HD2
* 2 %, HD3 0.5 % and THD sqrt(0.02^2 + 0.005^2) = 2.0616 %.
.param f_sig = 1meg
.param t_settle = 2u
.param periods = 4
.param a1 = 2u
.param a2 = 40n
.param a3 = 10n
.param i_cm = 1u
.param a_decay = 0
.param tau_decay = 100n
.csparam f_sig = {f_sig}
.csparam t_settle = {t_settle}
.csparam periods = {periods}

Vss vss 0 0
Bop vss outp i = {i_cm} + {a1} * sin(2 * pi * {f_sig} * time)
+ + {a2} * sin(4 * pi * {f_sig} * time + 1.2) + {a3} * sin(6 * pi * {f_sig} * time + 0.7)
+ + {a_decay} * exp(-time / {tau_decay})
Bon vss outn i = {i_cm} - {a1} * sin(2 * pi * {f_sig} * time)
+ - {a2} * sin(4 * pi * {f_sig} * time + 1.2) - {a3} * sin(6 * pi * {f_sig} * time + 0.7)
+ - {a_decay} * exp(-time / {tau_decay})
Vop outp vss 0
Von outn vss 0

.control
set num_threads=1

* WAVEFORM FOR THE POST SCRIPT
* These lines are the same in benches/core_thd.sp and
* tests/cases/thd/core_thd_known.sp; tests/test_thd.py holds them equal.

* transient past the settling time, saved from t_settle on
option reltol=1e-5
let t_step = 1 / (1000 * f_sig)
let t_stop = t_settle + periods / f_sig
tran $&t_step $&t_stop $&t_settle $&t_step
linearize
let iout_diff = i(vop) - i(von)

* waveform, window and ngspice's fourier of the last period
wrdata core_thd_wave.txt iout_diff
echo "f_sig $&f_sig t_start $&t_settle periods $&periods" > core_thd_setup.txt
set nfreqs = 10
fourier $&f_sig iout_diff > core_thd_fourier.txt
* END OF WAVEFORM
.endc
.end
