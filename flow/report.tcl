# ---------------------------------------------------------------------------
# report.tcl    slack, antennas and size of the routed logic
# ---------------------------------------------------------------------------
# Lines for run_flow.py start with "flow:".

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef -corner slow $::env(FINAL_SPEF)
read_spef -corner fast $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# 5% derate on cell and wire delays, early paths fast and late paths slow
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------
foreach corner {slow fast} {
    puts [format "flow: slack %s setup %.3f" $corner [worst_slack -max -corner $corner]]
    puts [format "flow: slack %s hold %.3f" $corner [worst_slack -min -corner $corner]]
}

# ---------------------------------------------------------------------------
# Antennas
# ---------------------------------------------------------------------------
puts [format "flow: antenna_nets %d" [check_antennas]]

# ---------------------------------------------------------------------------
# Size
# ---------------------------------------------------------------------------
set block [ord::get_db_block]
set micron [expr {double([$block getDbUnitsPerMicron])}]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} {
        continue
    }
    if {[string match "*__decap_*" [$master getName]] || [string match "*__fill*" [$master getName]]} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $micron / $micron}]
}
set core [$block getCoreArea]
set core_area [expr {[$core dx] * [$core dy] / $micron / $micron}]
puts [format "flow: cells %d" $cells]
puts [format "flow: cell_area_um2 %.1f" $cell_area]
puts [format "flow: core_area_um2 %.1f" $core_area]
