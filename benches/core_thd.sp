* core_thd: harmonic distortion of the filter core lpf3_core at 1 MHz
* A differential sine current into INP and INN (amplitude a and -a, ideal
* sources, bench only), OUTP and OUTN held at the input nodes' DC level as
* in core_ac, the IB ports fed as in core_ac. The amplitude on each input is
* swing x I_B1, where I_B1 is the DC current of integ1's input-node sink
* (main and feedback units) at this corner and tune, read from bench-side
* copies of the sink on its probed gate and drain voltages (mean of the two
* halves). After t_settle the differential output i_outp - i_outn is
* written on a uniform grid of 1000 points a period over whole periods,
* with ngspice's own fourier of the last period beside it; the project's
* THD (python3 -m batlad.thd, the bench's post script) reads both.
* Printed here: ib1_ua (I_B1), a_in_ua (amplitude on each input), vin_v
* (input node DC level); by the post script: thd_pct (harmonics 2 to 9 over
* the fundamental of the window), hd2_pct, hd3_pct, aout_ua (fundamental of
* the differential output) and thd_fourier_pct (ngspice's fourier, last
* period, harmonics 2 to 9).
.param vdd = 1.2
.param tune = 0
* ib_tune0, ib_tune1 and ib1_ratio to ib3_ratio: written from design/lpf3.json
.include $ROOT/benches/core_bias.inc
.param tune_set = {tune}
.param ib_unit = {ib_tune0 + tune_set * (ib_tune1 - ib_tune0)}
.param swing = 0.3
.param f_sig = 1meg
.param t_settle = 2u
.param periods = 4
.csparam swing = {swing}
.csparam f_sig = {f_sig}
.csparam t_settle = {t_settle}
.csparam periods = {periods}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib1 vdd ib1 {ib_unit * ib1_ratio}
Ib2 vdd ib2 {ib_unit * ib2_ratio}
Ib3 vdd ib3 {ib_unit * ib3_ratio}
Iinp vss inp dc 0 sin(0 0 {f_sig})
Iinn vss inn dc 0 sin(0 0 {f_sig})
Vop outp vss dc 0.4
Von outn vss dc 0.4
Xdut vdd vss inp inn outp outn ib1 ib2 ib3 lpf3_core
* copies of integ1's sinks and integ3's output replicas: written from design/lpf3.json
.include $ROOT/benches/core_sink.inc

.control
set num_threads=1
op
let vin_v = v(inp)
alter vop dc = vin_v
alter von dc = vin_v
op
let vin_v = v(inp)
let ib1 = (abs(i(vsink1p)) + abs(i(vsink1n))) / 2
let ib1_ua = 1e6 * ib1
let a_in = swing * ib1
let a_inn = -a_in
let a_in_ua = 1e6 * a_in
print vin_v
print ib1_ua
print a_in_ua

* Set the amplitude by altering each source's sin vector. alterparam
* would need a reset, which drops the altered holding sources.
alter @iinp[sin] = [ 0 $&a_in $&f_sig ]
alter @iinn[sin] = [ 0 $&a_inn $&f_sig ]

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
