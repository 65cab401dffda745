# ------------------------------------------------------------------------------
# corner_reports.tcl    Final setup and hold paths, one report a corner
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    set path $::env(REPORTS_DIR)/6_final_$corner.rpt
    set file [open $path w]
    puts $file "corner $corner"
    close $file
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
            -format full_clock_expanded -digits 4 >> $path
    }
}
