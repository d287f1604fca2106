# ----------------------------------------------------------------------------
# worst_paths.tcl : worst paths of the routed logic at each corner
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        sta::redirect_file_begin $::env(REPORTS_DIR)/sar_${check}_${corner}.rpt
        report_units
        report_checks -path_delay $delay -corner $corner -group_path_count 1 \
            -format full_clock_expanded -digits 3
        sta::redirect_file_end
    }
}
