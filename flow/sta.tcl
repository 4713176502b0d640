# Times one mapped design, run as sta -no_init -exit flow/sta.tcl
foreach name {ZS_LIBERTY ZS_NETLIST ZS_TOP ZS_SDC ZS_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set paths 20
if {[info exists ::env(ZS_PATHS)] && $::env(ZS_PATHS) ne ""} {
    set paths $::env(ZS_PATHS)
}
if {![string is integer -strict $paths] || $paths < 1} {
    error "ZS_PATHS is $paths, not a positive whole number"
}
set top $::env(ZS_TOP)
set out $::env(ZS_OUT)
file mkdir $out

proc report_paths {out suffix paths} {
    foreach delay {max min} {
        report_checks -path_delay $delay -format full -fields {slew cap input_pins} -digits 6 \
            -group_path_count $paths -endpoint_path_count $paths > $out/$delay$suffix.rpt
    }
}

# Slew and load limits of the Liberty
proc check_limits {} {
    report_check_types -max_slew -max_capacitance -violators
    set slews [sta::max_slew_violation_count]
    set loads [sta::max_capacitance_violation_count]
    if {$slews > 0 || $loads > 0} {
        error "limits of the Liberty violated: $slews max_transition, $loads max_capacitance"
    }
}

# Every arc annotated from the SDF
proc check_annotated {} {
    sta::redirect_string_begin
    report_annotated_delay
    set text [sta::redirect_string_end]
    set totals [lindex [split [string trim $text] "\n"] end]
    if {![regexp {^\s*(\d+)\s+(\d+)\s+(\d+)$} $totals match total annotated missing]} {
        error "report_annotated_delay ends in an unparsed line: $totals"
    }
    if {$total == 0 || $missing > 0} {
        error "$missing of $total arcs are not annotated from the SDF"
    }
}

read_liberty $::env(ZS_LIBERTY)
read_verilog $::env(ZS_NETLIST)
link_design $top
read_sdc $::env(ZS_SDC)

check_limits
report_paths $out "" $paths

# SDF round trip
write_sdf -digits 6 $out/$top.sdf
read_sdf $out/$top.sdf
check_annotated
check_limits
report_paths $out _sdf $paths
puts "sta.tcl: $top timed, its reports and SDF written to $out"
