* core_noise: input-referred noise current of the filter core lpf3_core
* One floating AC current source between INN and INP (ideal, bench only):
* its current flows into INP and out of INN, so each input carries the
* source's current, the measure of "on each input" that core_thd's drive
* uses, and the differential input i_inp - i_inn of core_ac is twice it.
* OUTP and OUTN are held at the input nodes' DC level by voltage sources
* whose currents are the output, and noiseless current-controlled sources
* turn the differential output current i_outp - i_outn into v(nd), 1 V a
* A. Bias as in core_ac: each IB port takes its bias line's input current
* IB from an ideal source, the design's current at the tune setting, the
* same at every corner; ib_scale multiplies it.
* Printed at f_noise (10 MHz): in_pa_rthz, the noise current density
* referred to the floating source (ngspice's inoise_spectrum, pA/rtHz),
* on_pa_rthz, the noise current density of i_outp - i_outn (pA/rtHz), and
* h_abs, |i_outp - i_outn| over the source's current from an AC run, so
* that on_pa_rthz / h_abs gives in_pa_rthz again; vin_v is the input node
* DC level. A dead core (h_abs under 1e-3) prints in_pa_rthz = 1e6, which
* fails the row.
.param vdd = 1.2
.param tune = 0
.param ib_scale = 1
.param f_noise = 10meg
.csparam f_noise = {f_noise}
* ib_tune0, ib_tune1 and ib1_ratio to ib3_ratio: written from
* design/lpf3.json
.include $ROOT/benches/core_bias.inc
.param tune_set = {tune}
.param ib_factor = {ib_scale}
.param ib_unit = {ib_factor * (ib_tune0 + tune_set * (ib_tune1 - ib_tune0))}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib1 vdd ib1 {ib_unit * ib1_ratio}
Ib2 vdd ib2 {ib_unit * ib2_ratio}
Ib3 vdd ib3 {ib_unit * ib3_ratio}
Iin inn inp dc 0 ac 1
Vop outp vss dc 0.4
Von outn vss dc 0.4
Hp np 0 vop 1
Hn nd np von -1
Xdut vdd vss inp inn outp outn ib1 ib2 ib3 lpf3_core

.control
set num_threads=1
op
let vin_v = v(inp)
alter vop dc = vin_v
alter von dc = vin_v
op
let vin_v = v(inp)
print vin_v

* gain of the path, for the check of the noise's reference
ac lin 1 $&f_noise $&f_noise
let h_abs = mag(v(nd))
print h_abs
set h_set = "$&h_abs"

* one point, so the spectra are the plot the analysis leaves current
noise v(nd) iin lin 1 $&f_noise $&f_noise
let in_pa_rthz = 1e12 * inoise_spectrum
let on_pa_rthz = 1e12 * onoise_spectrum
* ngspice refers no noise where the gain is zero, and a 0 would meet the
* row; a core whose gain at f_noise is under h_floor prints 1e6 instead.
let h_floor = 1e-3
let h_noise = $h_set
if h_noise < h_floor
  let in_pa_rthz = 1e6
end
print in_pa_rthz
print on_pa_rthz
.endc
.end
