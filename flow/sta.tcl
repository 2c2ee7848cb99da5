set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# The fanout count crashes OpenSTA unless the limit has been read first.
sta::max_fanout_check_limit
set drv [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]

# An unconstrained design would report an infinite slack.
foreach min_max {max min} {
    if {[worst_slack -$min_max] > 1e3} {
        error "no constrained $min_max path at the $corner corner"
    }
}

puts "setup_${corner}_ns = [format %.4f [worst_slack -max]]"
puts "hold_${corner}_ns = [format %.4f [worst_slack -min]]"
puts "drv_${corner} = $drv"
