# ------------------------------------------------------------------------------------------
# encoder_sta.tcl: OpenSTA timing of the routed encoder at one corner
# ------------------------------------------------------------------------------------------
# Run by flow/encoder_flow.sh once for each corner, with one Liberty loaded:
#   openroad -exit -no_init -threads 1 encoder_sta.tcl
# Environment: ENC_ODB (6_final.odb), ENC_SPEF (its OpenRCX extraction), ENC_SDC, ENC_LIB,
# ENC_CORNER and ENC_REPORT (the report written here). Any error ends the run non-zero.

foreach v {ENC_ODB ENC_SPEF ENC_SDC ENC_LIB ENC_CORNER ENC_REPORT} {
  if { ![info exists ::env($v)] || $::env($v) eq "" } {
    puts stderr "encoder_sta: ERROR $v not set"
    exit 1
  }
}
foreach v {ENC_ODB ENC_SPEF ENC_SDC ENC_LIB} {
  if { ![file isfile $::env($v)] } {
    puts stderr "encoder_sta: ERROR missing $::env($v)"
    exit 1
  }
}
set rpt $::env(ENC_REPORT)
file delete -force $rpt

# ---- Design, one Liberty corner, constraints, wires ----------------------------------------
read_liberty $::env(ENC_LIB)
read_db      $::env(ENC_ODB)
read_sdc     $::env(ENC_SDC)
set_propagated_clock [all_clocks]
# The 5 % derate of the sign-off (the SDC sets it too; set here so that it never depends on it).
set_timing_derate -early 0.95
set_timing_derate -late  1.05
read_spef    $::env(ENC_SPEF)

# ---- Report --------------------------------------------------------------------------------
# Sections: the set-up check (no unclocked register, no unconstrained endpoint), the worst
# setup and hold paths in full, then the worst slacks as the figures that the script reads.
set fh [open $rpt w]
puts $fh "# encoder_sta report, corner $::env(ENC_CORNER), Liberty [file tail $::env(ENC_LIB)]"
close $fh
sta::redirect_file_append_begin $rpt
report_units
report_clock_properties
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops \
  -generated_clocks
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} \
  -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} \
  -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end
set fh [open $rpt a]
puts $fh "END encoder_sta"
close $fh
