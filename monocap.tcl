# Monocap: hand-drawn SKY130 leaf cells and the tilers that place them.
# Run inside magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

namespace eval monocap {
    variable root [file dirname [file normalize [info script]]]
    variable leaves [file join $root leaves]
}

foreach monocap_file [lsort [glob -directory [file join $monocap::root lib] *.tcl]] {
    source $monocap_file
}
unset monocap_file

addpath $monocap::leaves
