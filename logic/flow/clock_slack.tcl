# worst setup and hold slack of each capture clock at each corner, on the extracted parasitics,
# one line each in ps: "setup slow clk -12.345"; recovery and removal count with setup and hold
set worst [dict create]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set name [expr {$check eq "max" ? "setup" : "hold"}]
    foreach path_end [find_timing_paths -path_delay $check -corner $corner -group_path_count 1 \
                        -endpoint_path_count 1 -sort_by_slack] {
      set key "$name $corner [get_name [$path_end target_clk]]"
      set slack [sta::format_time [$path_end slack] 3]
      if { ![dict exists $worst $key] || $slack < [dict get $worst $key] } {
        dict set worst $key $slack
      }
    }
  }
}

set out [open $::env(REPORTS_DIR)/6_clock_slack.rpt w]
dict for {key slack} $worst {
  puts $out "$key $slack"
}
close $out
