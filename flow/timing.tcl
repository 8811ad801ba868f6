# ASHREF routed timing at one corner

read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)

# derate every delay by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "== corner $::env(TIMING_CORNER)"
puts "liberty $::env(TIMING_LIBERTY)"
report_units

puts "== parasitics"
report_parasitic_annotation

puts "== constraints"
check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -loops

puts "== setup"
report_checks -path_delay max -format full -digits 4

puts "== hold"
report_checks -path_delay min -format full -digits 4

puts "== end"
