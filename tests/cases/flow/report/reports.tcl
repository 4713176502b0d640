# The reports of this folder, written from the repository's root by
#   sta -no_init -exit tests/cases/flow/report/reports.tcl > tests/cases/flow/report/max_full.rpt
set folder tests/cases/flow/report
set fields {slew cap input_pins}

proc write_report {file delay count} {
    global folder fields
    set out [open $folder/$file w]
    puts $out "# Written by sta -no_init -exit $folder/reports.tcl"
    close $out
    report_checks -path_delay $delay -format full -fields $fields -digits 4 \
        -group_path_count $count -endpoint_path_count $count >> $folder/$file
}

read_liberty lib/zoset_tt_025C_1v80.lib
read_verilog $folder/adder_cmp_mapped.v
link_design adder_cmp

read_sdc $folder/plain.sdc
puts "# Written by sta -no_init -exit $folder/reports.tcl > $folder/max_full.rpt"
report_checks -path_delay max -format full -fields $fields -digits 4 -group_path_count 3 -endpoint_path_count 3
write_report min_full.rpt min 3

# delays.sdc sets every constraint of plain.sdc again
read_sdc $folder/delays.sdc
write_report max_delays.rpt max 2
write_report min_delays.rpt min 2
