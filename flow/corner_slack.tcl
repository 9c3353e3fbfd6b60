# worst slack of each corner alone
foreach corner $::env(CORNERS) {
    utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -scene $corner -max]
    utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -scene $corner -min]
}

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        report_checks -scene $corner -path_delay $side -format full_clock_expanded >> $report
    }
}
