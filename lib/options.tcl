# OPTION PARSING

namespace eval monocap {

    # spec is a list of {option kind low high ?default?}. kind is "int"
    # (low..high), or "choice" with the allowed words in low and high unused.
    # An option without a default is required.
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
            set entry [resolve_bounds [lrange $entry 0 3] $values]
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
        return [list $option $kind {*}$bounds]
    }

    proc describe_range {entry} {
        lassign $entry option kind low high
        switch -- $kind {
            int     { return "$option takes an integer from $low to $high" }
            choice  { return "$option takes one of: [join $low {, }]" }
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
        }
        error "$command: unknown kind '$kind' for $option"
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
