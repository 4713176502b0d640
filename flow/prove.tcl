# Proves a mapped netlist equal to its RTL, run as yosys -c flow/prove.tcl or sourced by map.tcl
set flow_dir [file dirname [file normalize [info script]]]
foreach name {ZS_DESIGN ZS_TOP ZS_MAPPED} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "prove.tcl: $name is not set"
    }
}
set cell_views [lsort [glob -directory [file dirname $flow_dir]/cells/verilog *.v]]

# RTL and netlist with the cells' Verilog views
yosys design -reset
yosys read_verilog {*}$cell_views
yosys read_verilog $::env(ZS_DESIGN)
yosys hierarchy -check -top $::env(ZS_TOP)
yosys proc
yosys flatten
yosys rename $::env(ZS_TOP) gold
yosys design -stash gold

yosys read_verilog {*}$cell_views
yosys read_verilog $::env(ZS_MAPPED)
yosys hierarchy -check -top $::env(ZS_TOP)
yosys proc
yosys flatten
yosys rename $::env(ZS_TOP) gate
yosys design -stash gate

# Every output equal for every input
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys miter -equiv -flatten -make_assert gold gate miter
yosys hierarchy -top miter
yosys sat -verify -prove-asserts -show-ports miter
