* core_ac: differential current response of the filter core lpf3_core
* Differential AC current into INP and INN (0.5 and -0.5, ideal sources,
* bench only); OUTP and OUTN held at the input nodes' DC level by voltage
* sources whose currents are the output. H = (i_outp - i_outn) / (i_inp -
* i_inn). Each IB port takes its bias line's input current IB from an
* ideal source, the design's current at the tune setting (linear between
* the tune ends), the same at every corner; ib_scale multiplies it for the
* reference study.
* Printed: gain_db (|H| at 10 kHz), f3db_mhz (the highest frequency where
* |H| crosses 3.01 dB under gain_db; -1 when it never does, which fails
* both cut-off rows), atten3x_db (gain_db less |H| at 3 x f3db; 0 without
* a crossing), peaking_db (highest |H| over gain_db), power_mw (supply
* power of the core, its ideal bias currents included), iout_dc_ua (DC
* current of the output-holding sources, mean of the two), iout_dc_pct
* (the same over the output copies' bias, read from bench-side copies of
* their replicas on the probed gate and drain voltages, mean of the two
* halves), iout_bias_ua (that bias), offset_ua (the differential output DC
* current, i_outp - i_outn), ib_ua (IB1's current) and vin_v (input node
* DC level).
.param vdd = 1.2
.param tune = 0
.param ib_scale = 1
* ib_tune0, ib_tune1 and ib1_ratio to ib3_ratio: written from
* design/lpf3.json
.include $ROOT/benches/core_bias.inc
.param tune_set = {tune}
.param ib_factor = {ib_scale}
.param ib_unit = {ib_factor * (ib_tune0 + tune_set * (ib_tune1 - ib_tune0))}
.csparam ib_unit = {ib_unit}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib1 vdd ib1 {ib_unit * ib1_ratio}
Ib2 vdd ib2 {ib_unit * ib2_ratio}
Ib3 vdd ib3 {ib_unit * ib3_ratio}
Iinp vss inp dc 0 ac 0.5
Iinn vss inn dc 0 ac -0.5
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
let ib_ua = 1e6 * ib_unit
let power_mw = -1e3 * v(vdd) * i(vdd)
let iout_dc_ua = 1e6 * (i(vop) + i(von)) / 2
let iout_bias_ua = 1e6 * (abs(i(vout3p)) + abs(i(vout3n))) / 2
* a floor of 1 fA keeps the figure finite with no bias
let iout_dc_pct = 100 * iout_dc_ua / (iout_bias_ua + 1e-9)
let offset_ua = 1e6 * (i(vop) - i(von))
print vin_v
print ib_ua
print power_mw
print iout_dc_ua
print iout_bias_ua
print iout_dc_pct
print offset_ua

ac dec 100 10k 10G
* a dead core still gives a finite level
let hdb = db(mag(i(vop) - i(von)) + 1e-30)
let lf = log10(real(frequency))
let gain_db = hdb[0]
let level = gain_db - 3.01
let npts = length(hdb)
let idx = vector(npts)

* highest point at or above the level; the crossing lies after it
let above = hdb ge level
let last = vecmax(above * idx)
let f3db_mhz = -1
let atten3x_db = 0
if last < npts - 1
  let a = hdb[last] - level
  let b = hdb[last + 1] - level
  let lf3 = lf[last] + (lf[last + 1] - lf[last]) * a / (a - b)
  let f3db_mhz = 10 ^ lf3 / 1e6
  * |H| at 3 x f3db, read between the sweep's points
  let lf3x = lf3 + log10(3)
  if lf3x < lf[npts - 1]
    let below = lf le lf3x
    let j = vecmax(below * idx)
    let h3 = hdb[j] + (hdb[j + 1] - hdb[j]) * (lf3x - lf[j]) / (lf[j + 1] - lf[j])
    let atten3x_db = gain_db - h3
  end
end
let peaking_db = vecmax(hdb) - gain_db
print gain_db
print f3db_mhz
print atten3x_db
print peaking_db
.endc
.end
