# The kit's LVS setup with sizes held to 1 ppm, as the kit allows 1 % on w and l, which would pass a mistyped size.
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

foreach dev {sg13_lv_nmos sg13_lv_pmos rppd rhigh rsil cap_cmim pnpMPA} {
    foreach circuit {1 2} {
        if {[lsearch [set cells$circuit] $dev] >= 0} {
            property "-circuit$circuit $dev" tolerance {w 1e-6} {l 1e-6}
        }
    }
}
