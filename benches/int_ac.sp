* int_ac: differential current gain of the lone integrator integ
* Differential AC current into INP and INN (0.5 and -0.5, ideal sources,
* bench only); both outputs held at the input node's DC level by voltage
* sources whose currents are the outputs. H = (i_outp - i_outn) / (i_inp -
* i_inn), each output current taken as it leaves the cell (into the next
* integrator), so H is -gm_o / (s C) for an ideal integrator. Printed:
* a0_db (|H| at f_dc), fu_mhz (|H| = 1), phase_fu_deg (phase of H at fu:
* 90 for an ideal integrator, above 90 with a finite A0, below with a
* parasitic pole) and vin_v (input node DC level); meas also prints fu_hz.
.param vdd = 1.2
* ibias: the lone integ's design bias, written from design/lpf3.json
.include $ROOT/benches/integ_bias.inc
.param f_dc = 1k
.csparam f_dc = {f_dc}

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Iinp vss inp dc 0 ac 0.5
Iinn vss inn dc 0 ac -0.5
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
ac dec 100 $&f_dc 10G
let h = i(vop) - i(von)
let hmag = mag(h)
let phase = 180 / pi * cph(h)
if phase[0] < 0
  let phase = phase + 360
end
let a0_db = db(h[0])
print a0_db
meas ac fu_hz when hmag = 1 fall = 1
meas ac phase_fu_deg find phase at = fu_hz
let fu_mhz = fu_hz / 1e6
print fu_mhz
print phase_fu_deg
.endc
.end
