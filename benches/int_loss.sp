* int_loss: the loss on integ's input node, split by stack, in the PMOS form
* Operating point of int_op. The conductance looking into each stack's
* drain is gds_main gds_casc / (gm_casc + gmb_casc + gds_casc + gds_main)
* from the devices' own .op figures: the main and feedback stacks (mm
* under mc, mf under mfc) and the cascoded sink (mb under mbc) on INP. The
* node's loss at DC is their sum; the feedback copies cancel the main
* devices' gm in differential mode. Printed in uS: each device's gds,
* g_stacks_us (both signal stacks), g_sinks_us (the sink stack) and
* g_node_us (their sum). Device quantities are read by instance name, so
* the bench runs on the schematic only (signoff sim ... --schematic).
* An AC voltage on OUTP then gives g_output_us, the conductance of the
* output copy's stack and its replica's, which loads the receiving node
* in the filter; INP and INN are fed by ideal current sources, open for AC.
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

* device figures
let gds_mm_us = 1e6 * @n.xdut.xmmp.nsg13_lv_pmos[gds]
let gds_mc_us = 1e6 * @n.xdut.xmcp.nsg13_lv_pmos[gds]
let gds_mf_us = 1e6 * @n.xdut.xmfp.nsg13_lv_pmos[gds]
let gds_mfc_us = 1e6 * @n.xdut.xmfcp.nsg13_lv_pmos[gds]
let gds_mb_us = 1e6 * @n.xdut.xmbp.nsg13_lv_nmos[gds]
let gds_mbc_us = 1e6 * @n.xdut.xmbcp.nsg13_lv_nmos[gds]
let gc_mc_us = 1e6 * (@n.xdut.xmcp.nsg13_lv_pmos[gm] + @n.xdut.xmcp.nsg13_lv_pmos[gmb]) + gds_mc_us
let gc_mfc_us = 1e6 * (@n.xdut.xmfcp.nsg13_lv_pmos[gm] + @n.xdut.xmfcp.nsg13_lv_pmos[gmb]) + gds_mfc_us
let gc_mbc_us = 1e6 * (@n.xdut.xmbcp.nsg13_lv_nmos[gm] + @n.xdut.xmbcp.nsg13_lv_nmos[gmb]) + gds_mbc_us

* stacks into the node
let g_main_us = gds_mm_us * gds_mc_us / (gc_mc_us + gds_mm_us)
let g_feedback_us = gds_mf_us * gds_mfc_us / (gc_mfc_us + gds_mf_us)
let g_stacks_us = g_main_us + g_feedback_us
let g_sinks_us = gds_mb_us * gds_mbc_us / (gc_mbc_us + gds_mb_us)
let g_node_us = g_stacks_us + g_sinks_us
print vin_v
print gds_mm_us
print gds_mc_us
print gds_mb_us
print gds_mbc_us
print g_stacks_us
print g_sinks_us
print g_node_us

* output pair's conductance
alter vop ac = 1
ac lin 1 1k 1k
let g_output_us = 1e6 * abs(real(i(vop)))
print g_output_us
.endc
.end
