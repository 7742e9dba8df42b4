# OPTION PARSING

namespace eval monocap {

    # spec is a list of {option kind low high ?default? ?step?}. kind is
    # "int" (low..high), "um" (a decimal length in um, low..high, a whole
    # multiple of step, by default the 0.005 um grid), or "choice" with the
    # allowed words in low and high unused. An option without a default is
    # required.
    proc parse_options {command spec words} {
        if {[llength $words] < 1} {
            error "$command: missing NAME, the cell to build"
        }
        set name [lindex $words 0]
        check_cell_name $command $name

        set allowed {}
        foreach entry $spec {
            dict set allowed [lindex $entry 0] $entry
        }

        set given {}
        set rest [lrange $words 1 end]
        while {[llength $rest] > 0} {
            set option [lindex $rest 0]
            if {![dict exists $allowed $option]} {
                if {[dict size $allowed] == 0} {
                    error "$command: unknown option '$option', the command takes none"
                }
                error "$command: unknown option '$option', allowed: [join [dict keys $allowed] {, }]"
            }
            if {[llength $rest] < 2} {
                error "$command: $option needs a value ([describe_range [dict get $allowed $option]])"
            }
            dict set given $option [lindex $rest 1]
            set rest [lrange $rest 2 end]
        }

        # in the order of spec, so that a bound can name an option checked before it
        set values [dict create name $name]
        foreach entry $spec {
            set option [lindex $entry 0]
            set default [lindex $entry 4]
            set entry [resolve_bounds $entry $values]
            if {[dict exists $given $option]} {
                set value [dict get $given $option]
            } elseif {$default ne {}} {
                set value $default
            } else {
                error "$command: $option is required ([describe_range $entry])"
            }
            dict set values $option [check_value $command $entry $value]
        }
        return $values
    }

    # A bound of an int option may be an expression of earlier options,
    # such as {-stages - 1}.
    proc resolve_bounds {entry values} {
        lassign $entry option kind low high
        if {$kind ne "int"} {
            return $entry
        }
        set bounds {}
        foreach bound [list $low $high] {
            if {![string is integer -strict $bound]} {
                set bound [expr [string map [dict remove $values name] $bound]]
            }
            lappend bounds $bound
        }
        return [lreplace $entry 2 3 {*}$bounds]
    }

    proc describe_range {entry} {
        lassign $entry option kind low high
        switch -- $kind {
            int     { return "$option takes an integer from $low to $high" }
            choice  { return "$option takes one of: [join $low {, }]" }
            um      { return "$option takes [um_range $entry]" }
        }
        error "describe_range: unknown kind '$kind' for $option"
    }

    proc check_value {command entry value} {
        lassign $entry option kind low high
        switch -- $kind {
            int {
                # string is integer accepts octal and hex forms, so demand plain decimal
                if {![regexp {^-?[0-9]+$} $value]} {
                    error "$command: $option must be an integer from $low to $high, got '$value'"
                }
                set number [scan $value %d]
                if {$number < $low || $number > $high} {
                    error "$command: $option must be an integer from $low to $high, got $number"
                }
                return $number
            }
            choice {
                if {$value ni $low} {
                    error "$command: $option must be one of [join $low {, }], got '$value'"
                }
                return $value
            }
            um {
                set nm [um_to_nm $value]
                if {$nm eq {}} {
                    error "$command: $option must be [um_range $entry], got '$value'"
                }
                set step [expr {[lindex $entry 5] eq {} ? 5 : [um_to_nm [lindex $entry 5]]}]
                if {$nm < [um_to_nm $low] || $nm > [um_to_nm $high] || $nm % $step != 0} {
                    error "$command: $option must be [um_range $entry], got $value"
                }
                return [expr {$nm / 1000.0}]
            }
        }
        error "$command: unknown kind '$kind' for $option"
    }

    proc um_range {entry} {
        lassign $entry option kind low high - step
        if {$low == $high} {
            return "$low um, the only size drawn"
        }
        if {$step eq {}} {
            return "a length in um from $low to $high"
        }
        return "a length in um from $low to $high in steps of $step"
    }

    # A plain decimal in um as whole nanometres, or empty for any other
    # form. Finer than 1 nm is off every grid, so it reads as empty too.
    proc um_to_nm {value} {
        if {![regexp {^([0-9]+)(\.([0-9]+))?$} $value - whole - fraction]} {
            return {}
        }
        set fraction [string trimright $fraction 0]
        if {[string length $fraction] > 3} {
            return {}
        }
        set fraction [string range ${fraction}000 0 2]
        return [expr {[scan $whole %d] * 1000 + [scan $fraction %d]}]
    }

    proc check_cell_name {command name} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "$command: NAME must start with a letter and hold only letters, digits and '_', got '$name'"
        }
        if {[file exists [file join $monocap::leaves $name.mag]]} {
            error "$command: NAME '$name' is a leaf cell and cannot be rebuilt by a tiler"
        }
    }
}
