# Hook after the flow's final report: worst setup and hold slack of each capture clock at each corner,
# on the extracted parasitics, one line each: "setup slow clk -12.3" (ps).
set out [open $::env(REPORTS_DIR)/6_clock_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set name [expr {$check eq "max" ? "setup" : "hold"}]
    foreach pe [find_timing_paths -path_delay $check -corner $corner -group_path_count 1 -endpoint_path_count 1 -sort_by_slack] {
      set clk [$pe target_clk]
      puts $out "$name $corner [get_name $clk] [sta::format_time [$pe slack] 3]"
    }
  }
}
close $out
