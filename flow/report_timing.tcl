# Timing, derate and power of the routed ps_core, slow and fast corners in one session
set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_PLATFORM)

read_db $results/6_final.odb
define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $results/6_final.sdc
foreach corner {slow fast typ} {
  read_spef -corner $corner $results/6_final.spef
}
set_propagated_clock [all_clocks]

# slack
foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# derate as the session holds it
write_sdc $::env(FLOW_SESSION_SDC)

# Derate measured on the worst register paths, reported with and without it
# Each search frees the paths of the one before, so the pins are taken at once.
proc worst_pins {delay corner} {
  set path_end [find_timing_paths -path_delay $delay -corner $corner -from [all_registers -clock_pins] -to [all_registers -data_pins]]
  return [list [get_full_name [get_property $path_end startpoint]] [get_full_name [get_property $path_end endpoint]]]
}
set late_pins [worst_pins max slow]
set early_pins [worst_pins min fast]

proc report_path {label delay corner pins} {
  puts "== $label"
  report_checks -path_delay $delay -corner $corner -from [get_pins [lindex $pins 0]] -to [get_pins [lindex $pins 1]] -digits 4
}
report_path "late derated" max slow $late_pins
report_path "early derated" min fast $early_pins
unset_timing_derate
report_path "late plain" max slow $late_pins
report_path "early plain" min fast $early_pins
read_sdc $results/6_final.sdc

# power at the typical corner: 100 MHz clock, inputs toggling 0.1 a cycle, propagated by OpenSTA
set_power_activity -input -activity 0.1
puts "== power"
report_power -corner typ -digits 6
