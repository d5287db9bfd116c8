# Worst setup and hold slack of the final layout at one corner: openroad -exit flow/slack.tcl
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_spef $results/6_final.spef

# The port budgets need the tree's wire delays, and the SDC's set_load is timed only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(FLOW_SDC)
read_spef $results/6_final.spef

foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {![string is double -strict $slack] || abs($slack) > 1e6} {
        error "no constrained $name path"
    }
    puts [format "%s = %.4f" $name $slack]
}
