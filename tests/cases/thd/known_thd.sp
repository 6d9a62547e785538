* known_thd: the THD lines of int_thd on output currents of known harmonics
* Behavioural currents into the two output-holding sources, in opposite
* phase, each with a fundamental a1 at f_sig and harmonics a2, a3, a5, a9 and
* a10 (amplitudes of each output, phases fixed below), a common-mode DC
* current i_cm, a differential DC offset i_dm and a common-mode second
* harmonic a2_cm, which cancels in i_outp - i_outn. With the values below
* THD is sqrt(0.02^2 + 0.01^2) = 2.236 %, hd3 2 % and aout 3 uA.
.param f_sig = 1meg
.param t_settle = 5u
.param periods = 4
.param a1 = 3u
.param a2 = 0
.param a3 = 60n
.param a5 = 30n
.param a9 = 0
.param a10 = 0
.param i_cm = 1u
.param i_dm = 0.5u
.param a2_cm = 300n
.csparam f_sig = {f_sig}
.csparam t_settle = {t_settle}
.csparam periods = {periods}

Vss vss 0 0
Bop vss outp i = {i_cm + i_dm / 2} + {a2_cm} * sin(4 * pi * {f_sig} * time + 0.3)
+ + {a1} * sin(2 * pi * {f_sig} * time) + {a2} * sin(4 * pi * {f_sig} * time + 1.2)
+ + {a3} * sin(6 * pi * {f_sig} * time + 0.7) + {a5} * sin(10 * pi * {f_sig} * time + 1.9)
+ + {a9} * sin(18 * pi * {f_sig} * time + 2.5) + {a10} * sin(20 * pi * {f_sig} * time + 0.4)
Bon vss outn i = {i_cm - i_dm / 2} + {a2_cm} * sin(4 * pi * {f_sig} * time + 0.3)
+ - {a1} * sin(2 * pi * {f_sig} * time) - {a2} * sin(4 * pi * {f_sig} * time + 1.2)
+ - {a3} * sin(6 * pi * {f_sig} * time + 0.7) - {a5} * sin(10 * pi * {f_sig} * time + 1.9)
+ - {a9} * sin(18 * pi * {f_sig} * time + 2.5) - {a10} * sin(20 * pi * {f_sig} * time + 0.4)
Vop outp vss 0
Von outn vss 0

.control
set num_threads=1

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
