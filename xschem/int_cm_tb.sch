v {xschem version=3.4.7 file_version=1.2
* int_cm_tb: written by python3 -m batlad.xschem from design/lpf3.json and benches/int_cm.sp; do not edit.
}
G {}
K {}
V {}
S {}
E {}
C {devices/vsource.sym} -360 280 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
N -360 250 -360 230 {lab=vdd}
C {devices/lab_pin.sym} -360 230 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -360 310 -360 330 {lab=0}
C {devices/lab_pin.sym} -360 330 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 280 0 0 {name=Vss value=0 savecurrent=false}
N -200 250 -200 230 {lab=vss}
C {devices/lab_pin.sym} -200 230 0 0 {name=l3 sig_type=std_logic lab=vss}
N -200 310 -200 330 {lab=0}
C {devices/lab_pin.sym} -200 330 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/isource.sym} -40 280 0 0 {name=Ib value=\{ibias\}}
N -40 250 -40 230 {lab=vdd}
C {devices/lab_pin.sym} -40 230 0 0 {name=l5 sig_type=std_logic lab=vdd}
N -40 310 -40 330 {lab=ibias}
C {devices/lab_pin.sym} -40 330 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/isource.sym} 120 280 0 0 {name=Iinp value="dc 0 ac 1"}
N 120 250 120 230 {lab=vss}
C {devices/lab_pin.sym} 120 230 0 0 {name=l7 sig_type=std_logic lab=vss}
N 120 310 120 330 {lab=inp}
C {devices/lab_pin.sym} 120 330 0 0 {name=l8 sig_type=std_logic lab=inp}
C {devices/isource.sym} 280 280 0 0 {name=Iinn value="dc 0 ac 1"}
N 280 250 280 230 {lab=vss}
C {devices/lab_pin.sym} 280 230 0 0 {name=l9 sig_type=std_logic lab=vss}
N 280 310 280 330 {lab=inn}
C {devices/lab_pin.sym} 280 330 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/vsource.sym} 440 280 0 0 {name=Vop value="dc 0.4" savecurrent=false}
N 440 250 440 230 {lab=outp}
C {devices/lab_pin.sym} 440 230 0 0 {name=l11 sig_type=std_logic lab=outp}
N 440 310 440 330 {lab=vss}
C {devices/lab_pin.sym} 440 330 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 600 280 0 0 {name=Von value="dc 0.4" savecurrent=false}
N 600 250 600 230 {lab=outn}
C {devices/lab_pin.sym} 600 230 0 0 {name=l13 sig_type=std_logic lab=outn}
N 600 310 600 330 {lab=vss}
C {devices/lab_pin.sym} 600 330 0 0 {name=l14 sig_type=std_logic lab=vss}
C {integ.sym} 0 0 0 0 {name=Xdut}
N 0 -100 0 -120 {lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 0 100 0 120 {lab=vss}
C {devices/lab_pin.sym} 0 120 0 0 {name=l16 sig_type=std_logic lab=vss}
N -100 -40 -120 -40 {lab=inp}
C {devices/lab_pin.sym} -120 -40 0 0 {name=l17 sig_type=std_logic lab=inp}
N -100 0 -120 0 {lab=inn}
C {devices/lab_pin.sym} -120 0 0 0 {name=l18 sig_type=std_logic lab=inn}
N 100 -20 120 -20 {lab=outp}
C {devices/lab_pin.sym} 120 -20 0 1 {name=l19 sig_type=std_logic lab=outp}
N 100 20 120 20 {lab=outn}
C {devices/lab_pin.sym} 120 20 0 1 {name=l20 sig_type=std_logic lab=outn}
N -100 40 -120 40 {lab=ibias}
C {devices/lab_pin.sym} -120 40 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {devices/code_shown.sym} 840 -120 0 0 {name=BENCH only_toplevel=false value=".param vdd = 1.2
.include $ROOT/benches/integ_bias.inc
.param f_meas = 10k
.csparam f_meas = \{f_meas\}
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
.endc"}
T {int_cm testbench} -360 -200 0 0 0.4 0.4 {}
