# Figures of the routed counter with one Liberty corner loaded

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

proc slack_ns {kind} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $kind]]
    # an unconstrained design reports a huge slack, never a pass
    if {![string is double -strict $slack] || abs($slack) >= 1000.0} {
        error "no constrained $kind path at the $::corner corner (slack $slack)"
    }
    return $slack
}

if {$corner eq "typical"} {
    # detailed routing leaves its violations in the database as markers
    set category [[ord::get_db_block] findMarkerCategory DRC]
    if {$category eq "NULL"} {
        error "the routed database holds no DRC marker category"
    }
    puts "route_violations = [$category getMarkerCount]"

    # BS toggles in half the cycles, RST_N and LENGTH hold still
    set_power_activity -input_ports bs -activity 0.5
    set_power_activity -input_ports {rst_n length*} -density 0.0
    set power [sta::design_power [sta::cmd_scene]]
    report_power

    # design_power lists internal, switching, leakage and total power first
    set total [lindex $power 3]
    if {![string is double -strict $total] || $total <= 0.0} {
        error "no power total in the report ($power)"
    }
    puts [format "counter_current_ua = %.3f" [expr {$total / 1.8 * 1e6}]]
} else {
    puts [format "setup_slack_%s_ns = %.3f" $corner [slack_ns max]]
    puts [format "hold_slack_%s_ns = %.3f" $corner [slack_ns min]]
}
