# Maps one design onto a Liberty, run as yosys -c flow/map.tcl
set flow_dir [file dirname [file normalize [info script]]]
foreach name {ZS_DESIGN ZS_TOP ZS_LIBERTY ZS_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "map.tcl: $name is not set"
    }
}
set design $::env(ZS_DESIGN)
set top $::env(ZS_TOP)
set liberty $::env(ZS_LIBERTY)
set out $::env(ZS_OUT)
file mkdir $out

# Cells of the Liberty
set handle [open $liberty]
set liberty_text [read $handle]
close $handle
set library_cells {}
foreach {match cell} [regexp -all -inline {\n\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $liberty_text] {
    lappend library_cells $cell
}
if {[llength $library_cells] == 0} {
    error "map.tcl: no cell in $liberty"
}

# Read and map
yosys read_liberty -lib $liberty
yosys read_verilog $design
yosys synth -flatten -noabc -top $top
yosys abc -liberty $liberty -script $flow_dir/map.abc

# Clean up and name
# Vectors inside the design are split so that an unused bit of one is removed, not left undriven.
yosys splitnets -format _
yosys opt_clean -purge
yosys rename -enumerate

# Only library cells, every used net driven once
set others "t:*"
foreach cell $library_cells {
    append others " t:$cell %d"
}
yosys select -assert-none {*}$others
yosys check -assert

# Write
yosys write_verilog -noattr -noexpr $out/mapped.v
yosys write_json $out/mapped.json
yosys tee -q -o $out/cells.rpt stat -liberty $liberty

# No constant and no net that a cell does not drive
set handle [open $out/mapped.v]
set mapped_text [read $handle]
close $handle
set assigns [regexp -all -inline -line {^\s*assign\s.*;} $mapped_text]
if {[llength $assigns] > 0} {
    error "map.tcl: mapped.v has nets that no cell drives (constants or feedthroughs): [join $assigns { }]"
}

# Proof against the RTL
set ::env(ZS_MAPPED) $out/mapped.v
source $flow_dir/prove.tcl
