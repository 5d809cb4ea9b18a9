# GROUPS
# Instances of the ramp's split, by register name: the instance name up to its first '[' or
# '$', less a trailing _reg. The first group that matches takes the instance, and every
# instance that matches none is other.
set groups {
    clock   {clkbuf_* clkload* gate_*}
    counter {periods timer count count_low count_high}
    sync    {cmp_p cmp_n}
    seq     {state phase path_b pair sw en_a cal_done err conv_err div_start cal_ok}
}
set clock_cells {sg13g2_lgcp_*}
set fill_cells  {sg13g2_fill_* sg13g2_decap_*}

proc register_name {name} {
    regsub {[\[$].*$} $name {} base
    regsub {_reg$} $base {} base
    return $base
}

proc group_of {inst} {
    global groups clock_cells
    foreach pattern $clock_cells {
        if {[string match $pattern [get_property $inst ref_name]]} {
            return clock
        }
    }
    set base [register_name [get_full_name $inst]]
    foreach {group patterns} $groups {
        foreach pattern $patterns {
            if {[string match $pattern $base]} {
                return $group
            }
        }
    }
    return other
}

# DESIGN
set results $env(POWER_RESULTS)
read_liberty $env(POWER_LIB)
read_verilog $results/6_final.v
link_design fincat_ctrl
read_sdc $results/6_final.sdc
# CLK_S is the vernier ring, held low in today's mode; as an SDC clock its tree would take the
# clock's activity in place of the run's, so its activity comes from the VCD alone.
delete_clock [get_clocks clk_s]
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

switch $env(POWER_STEP) {
    sdf {
        # SDF AND AREA
        # Icarus takes the middle of each triple, which write_sdf makes the mean of the early
        # and late delays.
        write_sdf -divider . -include_typ -no_timestamp -no_version $env(POWER_SDF)

        set count [dict create]
        set area [dict create]
        foreach inst [get_cells *] {
            set master [get_property $inst ref_name]
            set fill 0
            foreach pattern $fill_cells {
                if {[string match $pattern $master]} {
                    set fill 1
                }
            }
            if {$fill} {
                continue
            }
            dict incr count $master
            dict set area $master [get_property [get_lib_cells -of_objects $inst] area]
        }
        sta::redirect_file_begin $env(POWER_REPORT)
        sta::report_line "Cell area (um2)"
        set total_count 0
        set total_area 0.0
        foreach master [lsort [dict keys $count]] {
            set n [dict get $count $master]
            set each [dict get $area $master]
            sta::report_line [format "%-24s %6d %10.4f %12.4f" $master $n $each [expr {$n * $each}]]
            incr total_count $n
            set total_area [expr {$total_area + $n * $each}]
        }
        sta::report_line [format "%-24s %6d %10s %12.4f" Total $total_count "" $total_area]
        sta::redirect_file_end
    }
    power {
        # ACTIVITY
        read_vcd -scope $env(POWER_SCOPE) $env(POWER_VCD)

        set names [concat [dict keys $groups] other]
        set members [dict create]
        foreach group $names {
            dict set members $group {}
        }
        foreach inst [get_cells *] {
            dict lappend members [group_of $inst] $inst
        }

        sta::redirect_file_begin $env(POWER_REPORT)
        sta::report_line "Instances [llength [get_cells *]]"
        report_activity_annotation -report_unannotated
        report_power -digits 4
        foreach group $names {
            set cells [dict get $members $group]
            sta::report_line "Group $group [llength $cells]"
            if {[llength $cells] > 0} {
                report_power -instances $cells -digits 4
            }
        }
        sta::redirect_file_end
    }
    default {
        error "POWER_STEP is $env(POWER_STEP), not sdf or power"
    }
}
