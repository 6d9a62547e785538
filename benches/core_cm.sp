* core_cm: common-mode current gain of the filter core lpf3_core
* Common-mode AC current into INP and INN (0.5 each, in phase, ideal
* sources, bench only); OUTP and OUTN held at the input nodes' DC level by
* voltage sources whose currents are the output, as in core_ac. Bias as in
* core_ac: each IB port takes its bias line's input current IB from an
* ideal source, the design's current at the tune setting, the same at every
* corner; ib_scale multiplies it.
* Printed: gain_db at f_meas (10 kHz), 20 log10 of the common-mode output
* current i_outp + i_outn over the common-mode input current i_inp + i_inn
* (= 1), the sum over the sum as int_cm reads it; h_dm, the differential
* gain |i_outp - i_outn| with INN's source turned to the opposite phase,
* core_ac's |H| at 10 kHz (about 0.49 on a working core); and vin_v, the
* input node DC level. A dead core (h_dm under 1e-3) prints gain_db = 0,
* which fails the row.
.param vdd = 1.2
.param tune = 0
.param ib_scale = 1
.param f_meas = 10k
.csparam f_meas = {f_meas}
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
Iinp vss inp dc 0 ac 0.5
Iinn vss inn dc 0 ac 0.5
Vop outp vss dc 0.4
Von outn vss dc 0.4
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

* differential gain first, to tell a dead core
alter @iinn[acphase] = 180
ac lin 1 $&f_meas $&f_meas
let h_dm = mag(i(vop) - i(von))
print h_dm
set h_set = "$&h_dm"

alter @iinn[acphase] = 0
ac lin 1 $&f_meas $&f_meas
* a floor of 1e-30 keeps the figure finite
let gain_db = db(mag(i(vop) + i(von)) + 1e-30)
* a core that passes no differential signal would meet the row; it
* prints 0 dB instead
let h_floor = 1e-3
let h_dm_run = $h_set
if h_dm_run < h_floor
  let gain_db = 0
end
print gain_db
.endc
.end
