# Helpers of the phase logic's build scripts, for Yosys and Magic alike

proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# A SPICE file with its continuation lines joined
proc slurp_spice {path} {
    return [regsub -all {\n\+} [slurp $path] " "]
}

# Pins of a kit cell in the order of its .subckt line in a SPICE text whose continuation lines are joined
proc pins_of {text cell {source "the kit's SPICE"}} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> pins]} {
        error "$cell is not in $source"
    }
    return [lsearch -all -inline -not [regexp -all -inline {\S+} $pins] *=*]
}
