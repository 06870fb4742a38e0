# Bitline precharge, equalize and write driver

namespace eval precharge_write {
    # device sizes of cells/precharge_write.sp: model w l
    variable size {
        xp_bl {sg13_lv_pmos 1 0.13}
        xp_blb {sg13_lv_pmos 1 0.13}
        xp_eq {sg13_lv_pmos 0.5 0.13}
        xp_din {sg13_lv_pmos 0.6 0.13}
        xn_din {sg13_lv_nmos 0.4 0.13}
        xn_wbl {sg13_lv_nmos 3 0.13}
        xn_dbl {sg13_lv_nmos 3 0.13}
        xn_wblb {sg13_lv_nmos 3 0.13}
        xn_dblb {sg13_lv_nmos 3 0.13}
    }

    # columns of PMOS over NMOS: name flip drain gate source
    variable columns {
        {{xp_bl 0 bl pre_n vdd} {xn_wbl 0 bl wr_en mid_bl}}
        {{xp_eq 0 bl pre_n blb} {xn_dbl 0 mid_bl din_n vss}}
        {{xp_din 0 din_n din vdd} {xn_din 0 din_n din vss}}
        {{xp_blb 0 blb pre_n vdd} {xn_wblb 0 blb wr_en mid_blb}}
        {{} {xn_dblb 0 mid_blb din vss}}
    }
    variable tracks {din_n din wr_en mid_bl bl pre_n blb mid_blb}
}

proc precharge_write::draw {x0 y0} {
    variable size
    variable columns
    variable tracks
    set spec {}
    foreach column $columns {
        set pair {}
        foreach device $column {
            if {$device eq {}} {
                lappend pair {}
                continue
            }
            lassign $device name flip drain gate source
            lassign [dict get $size $name] model w l
            lappend pair [list $name $model $w $l $flip $drain $gate $source]
        }
        lappend spec $pair
    }
    return [draw::pair_block $x0 $y0 $spec $tracks]
}
