# inputs
foreach name {LIBERTY_FILE ODB_FILE SPEF_FILE SDC_FILE REPORT_FILE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {LIBERTY_FILE ODB_FILE SPEF_FILE SDC_FILE} {
  if {![file readable $::env($name)]} {
    error "cannot read $::env($name)"
  }
}

# design and one corner
read_liberty $::env(LIBERTY_FILE)
read_db $::env(ODB_FILE)

set ::clock_tree_built 1
read_sdc $::env(SDC_FILE)
read_spef $::env(SPEF_FILE)

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

if {[llength [all_clocks]] == 0} {
  error "no clock defined"
}

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no timed path, worst slack reads $slack"
  }
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap} \
  -digits 4 > $::env(REPORT_FILE)
report_checks -path_delay min -group_path_count 5 -fields {slew cap} \
  -digits 4 >> $::env(REPORT_FILE)

set report [open $::env(REPORT_FILE) a]
puts $report "worst setup slack: [format %.4f $setup] ns"
puts $report "worst hold slack: [format %.4f $hold] ns"
close $report
