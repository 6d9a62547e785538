* int_cm: common-mode current gain of the lone integrator integ
* Common-mode AC current into INP and INN (ideal sources, bench only); both
* outputs held at the integrator's own input-node DC level by voltage
* sources whose currents are the outputs. gain_db at f_meas is
* 20 log10(|i_outp + i_outn| / |i_inp + i_inn|); the reference's eq. 3.90
* gives 1/6 (-15.56 dB) for k = 3.
* Also printed: iout_dc_ua, the DC current each output-holding source
* carries (mean of the two; outputs with their PMOS replicas carry signal
* current only, so about zero), iout_dm_dc_ua (their difference over 2),
* vin_v (input-node DC level) and power_uw (supply power, bias included).
.param vdd = 1.2
* ibias: the lone integ's design bias, written from design/lpf3.json
.include $ROOT/benches/integ_bias.inc
.param f_meas = 10k
.csparam f_meas = {f_meas}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Iinp vss inp dc 0 ac 1
Iinn vss inn dc 0 ac 1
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
let iout_dc_ua = 1e6 * (i(vop) + i(von)) / 2
let iout_dm_dc_ua = 1e6 * (i(vop) - i(von)) / 2
let power_uw = -1e6 * v(vdd) * i(vdd)
print vin_v
print iout_dc_ua
print iout_dm_dc_ua
print power_uw
ac lin 1 $&f_meas $&f_meas
let gain_db = db((i(vop) + i(von)) / 2)
print gain_db
.endc
.end
