read_db $env(FLOW_RESULTS)/6_final.odb

# DRC
drt::check_drc -output_file $env(FLOW_REPORTS)/final_drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    puts stderr "check_drc left no marker category"
    exit 1
}
puts "drc_violations = [$category getMarkerCount]"

# ANTENNAS
puts "antenna_violations = [check_antennas -report_file $env(FLOW_REPORTS)/final_antennas.rpt]"
