# integ's schematic netlist against cells/integ.spice. Devices are compared
# one to one, with no parallel merging and no drain-source swap; w and l must
# agree to 0.1 %, ng and m exactly.
property parallel none
set cells1 [cells list -all -circuit1]
set cells2 [cells list -all -circuit2]
foreach dev {sg13_lv_nmos sg13_lv_pmos cap_cmim} {
    foreach {circuit cells} [list -circuit1 $cells1 -circuit2 $cells2] {
        if {[lsearch $cells $dev] >= 0} {
            property "$circuit $dev" tolerance {w 0.001} {l 0.001}
        }
    }
}
