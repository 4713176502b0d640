# Yosys's default abc -liberty script, kept because ABC's &nf mapper crashes on a Liberty without a buffer
foreach name {ZS_DESIGN ZS_TOP ZS_LIBERTY ZS_OUT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "abc_default.tcl: $name is not set"
    }
}
set liberty $::env(ZS_LIBERTY)
set out $::env(ZS_OUT)
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_verilog $::env(ZS_DESIGN)
yosys synth -flatten -top $::env(ZS_TOP)

# ABC alone, on the default script and on map followed by each sizing step of Yosys's script for -constr
# Yosys drops ABC's output when ABC crashes, and a crash loses what ABC still holds in its buffer, so
# ABC runs here through stdbuf to show the lines before the crash.
yosys write_blif $out/generic.blif
set runs [list default "strash; &get -n; &fraig -x; &put; scorr; dc2; dretime; strash; &get -n; &dch -f; &nf; &put"]
foreach step {buffer upsize dnsize stime} {
    lappend runs $step "strash; map; $step"
}
foreach {name steps} $runs {
    set script "read_lib -w $liberty; read_blif $out/generic.blif; $steps"
    if {[catch {exec stdbuf -o0 yosys-abc -c $script 2>@1} abc_output options]} {
        puts "$abc_output\nyosys-abc $name ended with [dict get $options -errorcode]"
    } else {
        puts "$abc_output\nyosys-abc $name ended normally"
    }
}

# The default script through Yosys
yosys abc -liberty $liberty
yosys stat -liberty $liberty
