read_liberty $::env(FIGURES_LIBERTY)
read_db $::env(FIGURES_RESULTS)/6_final.odb
read_sdc $::env(FIGURES_RESULTS)/6_final.sdc
read_spef $::env(FIGURES_RESULTS)/6_final.spef
report_parasitic_annotation

set report $::env(FIGURES_REPORT)
switch $::env(FIGURES_CHECK) {
  setup {
    report_checks -path_delay max -format end -group_path_count 100000 -digits 4 > $report
    report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
  }
  hold {
    report_checks -path_delay min -format end -group_path_count 100000 -digits 4 > $report
    report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
  }
  power {
    # Data inputs toggle in one clk cycle of ten, and OpenSTA carries that
    # through the registers and gates. The clock toggles every cycle.
    set_power_activity -input -activity 0.1 -duty 0.5
    report_power -digits 6 > $report
    report_cell_usage
    report_design_area
  }
  default {
    error "unknown check $::env(FIGURES_CHECK)"
  }
}
