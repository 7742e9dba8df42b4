namespace eval mim_tests {}

proc mim_tests::call {arguments} {
    return "monocap::mim_array $arguments"
}

# One case for each row of title, folder, arguments and expected message.
proc mim_tests::refusals {table} {
    foreach {title folder arguments pattern} $table {
        harness::case $title [list harness::refuses $folder [call $arguments] $pattern]
    }
}

# Copies monocap and the MiM leaves into a folder of its own, then lets
# change damage the copy's leaves. The real leaves are never touched.
proc mim_tests::library_copy {name change} {
    set copy [harness::folder $name]
    file copy [file join $harness::root monocap.tcl] [file join $harness::root lib] $copy
    file mkdir [file join $copy leaves]
    foreach file [glob -directory [file join $harness::root leaves] mim_*] {
        file copy $file [file join $copy leaves]
    }
    apply [list {leaves} $change] [file join $copy leaves]
    return $copy
}

# harness::magic sources monocap from the harness root, so point it at the
# copy for one refusal.
proc mim_tests::refuses_in {copy name script pattern} {
    set saved $harness::root
    set harness::root $copy
    try {
        harness::refuses $name $script $pattern
    } finally {
        set harness::root $saved
    }
}

# ROWS AND COLUMNS
mim_tests::refusals {
    {rows 0 refused} rows_0
        {try -rows 0 -cols 2 -unit 10 -dummies 1}
        {*-rows must be an integer from 1 to 64, got 0}
    {rows 65 refused} rows_65
        {try -rows 65 -cols 2 -unit 10 -dummies 1}
        {*-rows must be an integer from 1 to 64, got 65}
    {cols 0 refused} cols_0
        {try -rows 2 -cols 0 -unit 10 -dummies 1}
        {*-cols must be an integer from 1 to 64, got 0}
    {cols 65 refused} cols_65
        {try -rows 2 -cols 65 -unit 10 -dummies 1}
        {*-cols must be an integer from 1 to 64, got 65}
    {rows 2.5 refused} rows_fraction
        {try -rows 2.5 -cols 2 -unit 10 -dummies 1}
        {*-rows must be an integer from 1 to 64, got '2.5'}
    {negative cols refused} cols_negative
        {try -rows 2 -cols -3 -unit 10 -dummies 1}
        {*-cols must be an integer from 1 to 64, got -3}
}
harness::case "1 x 1 builds" {
    set folder [harness::builds smallest [mim_tests::call "try -rows 1 -cols 1 -unit 10 -dummies 0"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_0_0 TOP BOT mim_unit_10$} $netlist] == 1} "no single unit in try.spice"
    harness::assert {[file exists [file join $folder try.mag]]} "try.mag not written"
}
harness::case "64 rows build" {
    set folder [harness::builds rows_64 [mim_tests::call "try -rows 64 -cols 1 -unit 10 -dummies 1"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_\S+ TOP BOT mim_unit_10$} $netlist] == 64} "expected 64 units"
}
harness::case "64 x 64 with a ring of 4 builds" {
    set folder [harness::builds largest [mim_tests::call "try -rows 64 -cols 64 -unit 10 -dummies 4"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_\S+ TOP BOT mim_unit_10$} $netlist] == 4096} "expected 4096 units"
    harness::assert {[harness::count {^Xdummy_\S+ BOT mim_dummy_10$} $netlist] == 72 * 72 - 4096} "expected 1088 dummies"
}

# DUMMIES
mim_tests::refusals {
    {dummies -1 refused} dummies_negative
        {try -rows 2 -cols 2 -unit 10 -dummies -1}
        {*-dummies must be an integer from 0 to 4, got -1}
    {dummies 5 refused} dummies_5
        {try -rows 2 -cols 2 -unit 10 -dummies 5}
        {*-dummies must be an integer from 0 to 4, got 5}
}
harness::case "dummies 0 builds" {
    set folder [harness::builds dummies_0 [mim_tests::call "try -rows 2 -cols 3 -unit 10 -dummies 0"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_} $netlist] == 6} "expected 6 units"
    harness::assert {[harness::count {^Xdummy_} $netlist] == 0} "expected no dummies"
}
harness::case "dummies 4 builds" {
    set folder [harness::builds dummies_4 [mim_tests::call "try -rows 2 -cols 3 -unit 10 -dummies 4"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_} $netlist] == 6} "expected 6 units"
    harness::assert {[harness::count {^Xdummy_} $netlist] == 10 * 11 - 6} "expected 104 dummies"
}

# UNIT AND OPTIONS
mim_tests::refusals {
    {unit 20 refused with the drawn sizes} unit_20
        {try -rows 2 -cols 2 -unit 20 -dummies 1}
        {*-unit must be one of 10, 50, out50, got '20'}
    {unit 49 refused} unit_49
        {try -rows 2 -cols 2 -unit 49 -dummies 1}
        {*-unit must be one of 10, 50, out50, got '49'}
    {unit 50.0 refused} unit_fraction
        {try -rows 2 -cols 2 -unit 50.0 -dummies 1}
        {*-unit must be one of 10, 50, out50, got '50.0'}
    {unknown option refused} unknown
        {try -rows 2 -cols 2 -unit 10 -dummies 1 -layers 3}
        {*unknown option '-layers'*}
    {missing value refused} no_value
        {try -rows 2 -cols 2 -unit 10 -dummies}
        {*-dummies needs a value*}
    {missing option refused} no_unit
        {try -rows 2 -cols 2 -dummies 1}
        {*-unit is required*}
    {leaf name refused} leaf_name
        {mim_unit_10 -rows 2 -cols 2 -unit 10 -dummies 1}
        {*'mim_unit_10' is a leaf cell*}
}

# CFLY_DEMO
harness::case "cfly_demo has 36 units and 28 dummies" {
    set folder [harness::builds cfly_demo [mim_tests::call "cfly_demo -rows 6 -cols 6 -unit 10 -dummies 1"]]
    set netlist [harness::contents [file join $folder cfly_demo.spice]]
    set units [harness::count {^Xunit_\S+ TOP BOT mim_unit_10$} $netlist]
    set dummies [harness::count {^Xdummy_\S+ BOT mim_dummy_10$} $netlist]
    harness::assert {$units == 36} "netlist has $units units"
    harness::assert {$dummies == 28} "netlist has $dummies dummies"
    harness::assert {[harness::count {^Xunit_[1-6]_[1-6] } $netlist] == 36} "units are not inside the ring"
    harness::assert {[harness::count {^\.subckt cfly_demo TOP BOT$} $netlist] == 1} "ports are not TOP BOT"
    set layout [harness::contents [file join $folder cfly_demo.mag]]
    harness::assert {[harness::count {^use mim_unit_10 } $layout] == 36} "layout places other than 36 units"
    harness::assert {[harness::count {^use mim_dummy_10 } $layout] == 28} "layout places other than 28 dummies"
    harness::assert {[harness::count {^rlabel metal5 .* TOP$} $layout] == 1} "no TOP label on metal5"
    harness::assert {[harness::count {^rlabel metal3 .* BOT$} $layout] == 1} "no BOT label on metal3"
}

# CFLY
harness::case "cfly has 20 stacked units and 22 dummies" {
    set folder [harness::builds cfly [mim_tests::call "cfly -rows 4 -cols 5 -unit 50 -dummies 1"]]
    set netlist [harness::contents [file join $folder cfly.spice]]
    set units [harness::count {^Xunit_\S+ TOP BOT mim_stack_50$} $netlist]
    set dummies [harness::count {^Xdummy_\S+ BOT mim_stack_dummy_50$} $netlist]
    harness::assert {$units == 20} "netlist has $units units"
    harness::assert {$dummies == 22} "netlist has $dummies dummies"
    harness::assert {[harness::count {^Xunit_[1-4]_[1-5] } $netlist] == 20} "units are not inside the ring"
    harness::assert {[harness::count {^\.subckt cfly TOP BOT$} $netlist] == 1} "ports are not TOP BOT"
    set layout [harness::contents [file join $folder cfly.mag]]
    harness::assert {[harness::count {^use mim_stack_50 } $layout] == 20} "layout places other than 20 units"
    harness::assert {[harness::count {^use mim_stack_dummy_50 } $layout] == 22} "layout places other than 22 dummies"
    harness::assert {[harness::count {^rlabel metal5 .* TOP$} $layout] == 1} "no TOP label on metal5"
    harness::assert {[harness::count {^rlabel metal3 .* BOT$} $layout] == 1} "no BOT label on metal3"
}
harness::case "stacked units with no ring build" {
    set folder [harness::builds stack_dummies_0 [mim_tests::call "try -rows 3 -cols 2 -unit 50 -dummies 0"]]
    set netlist [harness::contents [file join $folder try.spice]]
    harness::assert {[harness::count {^Xunit_\S+ TOP BOT mim_stack_50$} $netlist] == 6} "expected 6 units"
    harness::assert {[harness::count {^Xdummy_} $netlist] == 0} "expected no dummies"
}

# The spine reaches every active row through the TOP pad of its first
# unit, so a unit whose pad is drawn away from the left edge must stop the
# build.
harness::case "stacked unit with its TOP pad off the edge refused" {
    set copy [mim_tests::library_copy moved_pad {
        set path [file join $leaves mim_stack_50.mag]
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub {flabel metal5 s 0 } $text {flabel metal5 s 100 } text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }]
    mim_tests::refuses_in $copy moved_pad [mim_tests::call "try -rows 2 -cols 2 -unit 50 -dummies 1"] \
        "*TOP pad of leaf mim_stack_50 starts at 0.5 um*"
}

# DAMAGED LEAVES
harness::case "missing leaf refused" {
    set copy [mim_tests::library_copy missing_leaf {
        file delete [file join $leaves mim_unit_10.mag]
    }]
    mim_tests::refuses_in $copy missing_leaf [mim_tests::call "try -rows 2 -cols 2 -unit 10 -dummies 1"] \
        "*leaf cell mim_unit_10 not found*"
}
harness::case "garbled leaf refused" {
    set copy [mim_tests::library_copy garbled_leaf {
        file copy -force [file join $harness::root tests cases bad_rect.mag] [file join $leaves mim_unit_10.mag]
    }]
    mim_tests::refuses_in $copy garbled_leaf [mim_tests::call "try -rows 2 -cols 2 -unit 10 -dummies 1"] \
        "*leaf cell mim_unit_10 loaded empty*"
}
harness::case "garbled dummy refused" {
    set copy [mim_tests::library_copy garbled_dummy {
        file copy -force [file join $harness::root tests cases not_a_layout.mag] [file join $leaves mim_dummy_10.mag]
    }]
    mim_tests::refuses_in $copy garbled_dummy [mim_tests::call "try -rows 2 -cols 2 -unit 10 -dummies 1"] \
        "*leaf cell mim_dummy_10 loaded empty*"
}
harness::case "missing stacked dummy refused" {
    set copy [mim_tests::library_copy missing_stack_dummy {
        file delete [file join $leaves mim_stack_dummy_50.mag]
    }]
    mim_tests::refuses_in $copy missing_stack_dummy [mim_tests::call "try -rows 2 -cols 2 -unit 50 -dummies 1"] \
        "*leaf cell mim_stack_dummy_50 not found*"
}
harness::case "garbled stacked unit refused" {
    set copy [mim_tests::library_copy garbled_stack {
        file copy -force [file join $harness::root tests cases bad_rect.mag] [file join $leaves mim_stack_50.mag]
    }]
    mim_tests::refuses_in $copy garbled_stack [mim_tests::call "try -rows 2 -cols 2 -unit 50 -dummies 1"] \
        "*leaf cell mim_stack_50 loaded empty*"
}
harness::case "leaf without TOP refused" {
    set copy [mim_tests::library_copy unlabelled_leaf {
        set path [file join $leaves mim_unit_10.mag]
        set channel [open $path]
        set text [read $channel]
        close $channel
        regsub {flabel metal4 [^\n]* TOP\nport 1 [^\n]*\n} $text {} text
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }]
    mim_tests::refuses_in $copy unlabelled_leaf [mim_tests::call "try -rows 2 -cols 2 -unit 10 -dummies 1"] \
        "*leaf cell mim_unit_10 lacks the ports TOP*"
}

harness::case "mim_array returns the name of the cell" {
    set outcome [harness::magic [harness::folder named] [mim_tests::call "named -rows 2 -cols 2 -unit 10 -dummies 0"]]
    harness::assert {[dict get $outcome error] eq {}} "build failed: [dict get $outcome error]"
    harness::assert {[dict get $outcome result] eq "named"} "returned '[dict get $outcome result]'"
}

# The output capacitor's unit is a cap_mim_m3_1 alone, wired like the stack.
harness::case "out50 builds 24 output-capacitor units in a ring of 24 dummies" {
    set folder [harness::builds cout [mim_tests::call "cout -rows 4 -cols 6 -unit out50 -dummies 1"]]
    set netlist [harness::contents [file join $folder cout.spice]]
    harness::assert {[harness::count {^X\S+ TOP BOT mim_out_50$} $netlist] == 24} "other than 24 mim_out_50"
    harness::assert {[harness::count {^X\S+ BOT mim_out_dummy_50$} $netlist] == 24} "other than 24 mim_out_dummy_50"
    set layout [harness::contents [file join $folder cout.mag]]
    harness::assert {[regexp {rlabel metal5 [^\n]* TOP\nport 1 } $layout]} "TOP is not port 1 on metal5"
}

harness::case "missing output-capacitor dummy refused" {
    set copy [mim_tests::library_copy missing_out_dummy {
        file delete [file join $leaves mim_out_dummy_50.mag]
    }]
    mim_tests::refuses_in $copy missing_out_dummy [mim_tests::call "try -rows 2 -cols 2 -unit out50 -dummies 1"] \
        "*leaf cell mim_out_dummy_50 not found*"
}
