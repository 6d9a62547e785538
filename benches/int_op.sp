* int_op: saturation margins of integ in the PMOS form
* Operating point with no signal, both outputs held at the input node's DC
* level as in int_cm and int_ac. Each margin is |VDS| - VDSsat (PSP's vdss)
* in mV, negative in triode. The two halves are drawn alike, so the INP half
* is printed: the PMOS signal devices (mm, mc, mf, mfc, mo, moc), the
* cascoded NMOS sinks and output replicas (mb, mbc, mbo, mboc), and the bias
* lines' devices that must be saturated (mbcd, mbcd2, mbcr, mbr, mcr, mcr2;
* the triodes mbt, mbt2, mtr and mtr2 are in triode by design). Device
* quantities are read by instance name, so the bench runs on the schematic
* only (signoff sim ... --schematic); benches/int_op_nmos.sp serves the
* NMOS form.
.param vdd = 1.2
* ibias: the lone integ's design bias, written from design/lpf3.json
.include $ROOT/benches/integ_bias.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Ib vdd ibias {ibias}
Iinp vss inp dc 0
Iinn vss inn dc 0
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
let sat_mm_mv = 1000 * (abs(@n.xdut.xmmp.nsg13_lv_pmos[vds]) - @n.xdut.xmmp.nsg13_lv_pmos[vdss])
let sat_mc_mv = 1000 * (abs(@n.xdut.xmcp.nsg13_lv_pmos[vds]) - @n.xdut.xmcp.nsg13_lv_pmos[vdss])
let sat_mf_mv = 1000 * (abs(@n.xdut.xmfp.nsg13_lv_pmos[vds]) - @n.xdut.xmfp.nsg13_lv_pmos[vdss])
let sat_mfc_mv = 1000 * (abs(@n.xdut.xmfcp.nsg13_lv_pmos[vds]) - @n.xdut.xmfcp.nsg13_lv_pmos[vdss])
let sat_mo_mv = 1000 * (abs(@n.xdut.xmop.nsg13_lv_pmos[vds]) - @n.xdut.xmop.nsg13_lv_pmos[vdss])
let sat_moc_mv = 1000 * (abs(@n.xdut.xmocp.nsg13_lv_pmos[vds]) - @n.xdut.xmocp.nsg13_lv_pmos[vdss])
let sat_mb_mv = 1000 * (abs(@n.xdut.xmbp.nsg13_lv_nmos[vds]) - @n.xdut.xmbp.nsg13_lv_nmos[vdss])
let sat_mbc_mv = 1000 * (abs(@n.xdut.xmbcp.nsg13_lv_nmos[vds]) - @n.xdut.xmbcp.nsg13_lv_nmos[vdss])
let sat_mbo_mv = 1000 * (abs(@n.xdut.xmbop.nsg13_lv_nmos[vds]) - @n.xdut.xmbop.nsg13_lv_nmos[vdss])
let sat_mboc_mv = 1000 * (abs(@n.xdut.xmbocp.nsg13_lv_nmos[vds]) - @n.xdut.xmbocp.nsg13_lv_nmos[vdss])
let sat_mbcd_mv = 1000 * (abs(@n.xdut.xmbcd.nsg13_lv_nmos[vds]) - @n.xdut.xmbcd.nsg13_lv_nmos[vdss])
let sat_mbcd2_mv = 1000 * (abs(@n.xdut.xmbcd2.nsg13_lv_nmos[vds]) - @n.xdut.xmbcd2.nsg13_lv_nmos[vdss])
let sat_mbcr_mv = 1000 * (abs(@n.xdut.xmbcr.nsg13_lv_nmos[vds]) - @n.xdut.xmbcr.nsg13_lv_nmos[vdss])
let sat_mbr_mv = 1000 * (abs(@n.xdut.xmbr.nsg13_lv_nmos[vds]) - @n.xdut.xmbr.nsg13_lv_nmos[vdss])
let sat_mcr_mv = 1000 * (abs(@n.xdut.xmcr.nsg13_lv_pmos[vds]) - @n.xdut.xmcr.nsg13_lv_pmos[vdss])
let sat_mcr2_mv = 1000 * (abs(@n.xdut.xmcr2.nsg13_lv_pmos[vds]) - @n.xdut.xmcr2.nsg13_lv_pmos[vdss])
print vin_v
print sat_mm_mv
print sat_mc_mv
print sat_mf_mv
print sat_mfc_mv
print sat_mo_mv
print sat_moc_mv
print sat_mb_mv
print sat_mbc_mv
print sat_mbo_mv
print sat_mboc_mv
print sat_mbcd_mv
print sat_mbcd2_mv
print sat_mbcr_mv
print sat_mbr_mv
print sat_mcr_mv
print sat_mcr2_mv
.endc
.end
