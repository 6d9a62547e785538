* int_thd: harmonic distortion of the lone integrator integ at f_sig
* Differential sine current into INP and INN (amplitude a and -a, ideal
* sources, bench only); both outputs held at the input node's DC level as in
* int_ac. An AC run at f_sig gives |H| (H as in int_ac), and a is set to
* swing * iunit / |H| so that each output's fundamental is swing times the
* unit bias in the small-signal sense. iunit is one unit's current: ibias
* where the bias lines copy it 1:1, and given with the run where the
* lines' own devices set another ratio. After t_settle, THD of i_outp - i_outn
* over whole periods, harmonics 2 to 9 projected on sine and cosine on a
* uniform grid of 1000 points a period (also the largest time step), reltol
* 1e-5. Printed: thd_pct, hd2_pct, hd3_pct, aout_ua (fundamental of each
* output, half the differential one), a_in_ua (input amplitude of each side)
* and vin_v (input node DC level).
.param vdd = 1.2
* ibias: the lone integ's design bias, written from design/lpf3.json
.include $ROOT/benches/integ_bias.inc
.param swing = 0.3
.param iunit = {ibias}
.param iunit_set = {iunit}
.param f_sig = 1meg
.param t_settle = 5u
.param periods = 4
.csparam f_sig = {f_sig}
.csparam t_settle = {t_settle}
.csparam periods = {periods}
.csparam iout_sig = {swing * iunit_set}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Iinp vss inp dc 0 ac 0.5 sin(0 0 {f_sig})
Iinn vss inn dc 0 ac -0.5 sin(0 0 {f_sig})
Vop outp vss dc 0.4
Von outn vss dc 0.4
Xdut vdd vss inp inn outp outn ibias integ

.control
set num_threads=1
op
let vin_v = v(inp)
alter vop dc = vin_v
alter von dc = vin_v
op
let vin_v = v(inp)
print vin_v

* input amplitude from |H| at f_sig
ac lin 1 $&f_sig $&f_sig
let h_sig = mag(i(vop) - i(von))
let a_in = iout_sig / h_sig
let a_inn = -a_in
let a_in_ua = 1e6 * a_in
print a_in_ua

* Set the amplitude by altering each source's sin vector. alterparam
* would need a reset, which drops the altered holding sources.
alter @iinp[sin] = [ 0 $&a_in $&f_sig ]
alter @iinn[sin] = [ 0 $&a_inn $&f_sig ]

* THD OF THE DIFFERENTIAL OUTPUT
* These lines are the same in benches/int_thd.sp and
* tests/cases/thd/known_thd.sp; tests/test_thd_bench.py holds them equal.

* transient past the settling time
option reltol=1e-5
let t_step = 1 / (1000 * f_sig)
let t_stop = t_settle + periods / f_sig
tran $&t_step $&t_stop $&t_settle $&t_step
linearize

* window of whole periods
let n_win = 1000 * periods
let t_win = time[0, n_win - 1]
let y_win = i(vop) - i(von)
let y_win = y_win[0, n_win - 1]
let w_sig = 2 * pi * f_sig

* fundamental and harmonics 2 to 9
let a_fund = 2 * sqrt(mean(y_win * cos(w_sig * t_win))^2 + mean(y_win * sin(w_sig * t_win))^2)
let h_sum = 0
let k = 2
while k le 9
  let a_harm = 2 * sqrt(mean(y_win * cos(k * w_sig * t_win))^2 + mean(y_win * sin(k * w_sig * t_win))^2)
  let h_sum = h_sum + a_harm^2
  if k eq 2
    let a_hd2 = a_harm
  end
  if k eq 3
    let a_hd3 = a_harm
  end
  let k = k + 1
end

* Print 1e9 % when the fundamental is under 1 pA or carries less than half
* the AC power of the window, so that a missing fundamental cannot pass.
let ac_power = mean((y_win - mean(y_win))^2)
let thd_pct = 1e9
let hd2_pct = 1e9
let hd3_pct = 1e9
if a_fund ge 1e-12 and a_fund^2 ge ac_power
  let thd_pct = 100 * sqrt(h_sum) / a_fund
  let hd2_pct = 100 * a_hd2 / a_fund
  let hd3_pct = 100 * a_hd3 / a_fund
end
let aout_ua = 1e6 * a_fund / 2
print thd_pct
print hd2_pct
print hd3_pct
print aout_ua
* END OF THD
.endc
.end
