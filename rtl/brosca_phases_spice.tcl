# Gate netlist of the phase logic to a SPICE subcircuit of sky130_fd_sc_hd cells: yosys -c rtl/brosca_phases_spice.tcl
# Reads build/logic/brosca_phases.v and writes build/logic/brosca_phases.spice, from the checkout root.
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_spice $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set netlist build/logic/brosca_phases.v
set stubs build/logic/kit_stubs.v
set output build/logic/brosca_phases.spice

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Blackbox stubs with each cell's pins in the order of its own .subckt, which write_spice keeps
set kit [regsub -all {\n\+} [slurp $kit_spice] " "]
set used [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__\w+} [slurp $netlist]]]
set file [open $stubs w]
foreach cell $used {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $kit -> pins]} {
        error "$cell is not in $kit_spice"
    }
    set pins [lsearch -all -inline -not [regexp -all -inline {\S+} $pins] *=*]
    puts $file "(* blackbox *) module $cell ([join $pins {, }]);"
    foreach pin $pins { puts $file "  inout $pin;" }
    puts $file "endmodule"
}
close $file

yosys read_verilog -lib $stubs
yosys read_verilog $netlist
yosys hierarchy -check -top brosca_phases

# Bus bits as test_sel0 and test_sel1, and every net free of the dot that write_spice puts before a bit index
yosys splitnets -ports -format _

# Aliased bits would come out as 0 V sources, so each alias is merged into one net
yosys opt_clean -purge
yosys cd brosca_phases
yosys rename test_sel_0 test_sel0
yosys rename test_sel_1 test_sel1

# Supply ports last, each cell's supply and body pins tied to them
yosys add -inout vdd 1
yosys add -inout vss 1
yosys tee -q -o build/logic/cells.txt select -list t:sky130_fd_sc_hd__*
foreach path [split [string trim [slurp build/logic/cells.txt]] "\n"] {
    set name [lindex [split $path /] end]
    foreach pin {VPWR VPB} { yosys connect -port $name $pin 1'1 }
    foreach pin {VGND VNB} { yosys connect -port $name $pin 1'0 }
}
yosys cd

# write_spice names constant 1 and 0 after -pos and -neg, so the ties land on the supply ports; a top module is
# written flat, so the attribute goes first
yosys setattr -mod -unset top brosca_phases
yosys write_spice -pos vdd -neg vss $output
