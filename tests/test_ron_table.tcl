namespace eval ron_table_tests {}

source [file join $harness::root tools ron_table.tcl]

# Copies the ss_cold run log of bench ron into a folder for each corner,
# with its figures replaced by those given for that corner.
proc ron_table_tests::runs {name figures} {
    set folder [harness::folder $name]
    set text [harness::contents [file join $harness::root tests cases ron_run.txt]]
    dict for {corner replacement} $figures {
        file mkdir [file join $folder $corner]
        set channel [open [file join $folder $corner run.log] w]
        puts -nonewline $channel [string map [list "ron_s4_ohm_um = 6.7176706547e+02" $replacement] $text]
        close $channel
    }
    return $folder
}

proc ron_table_tests::good {} {
    set line "ron_s4_ohm_um = 6.7176706547e+02"
    return [dict create tt $line ss_cold $line ff_hot $line]
}

harness::case "ron table from three run logs" {
    set folder [ron_table_tests::runs ron_good [ron_table_tests::good]]
    set output [file join $folder ron_table.txt]
    set text [ron_table::write $folder $output abc1234]
    harness::assert {[harness::contents $output] eq $text} "the file differs from the text"
    harness::assert {[string match "# Written by tools/ron_table.tcl from the run logs of bench ron: signoff sim *, run * at commit abc1234.*" $text]} "comment: $text"
    harness::assert {[regexp -line {^ss_cold +4076.5 +4864.9 +671.77$} $text]} "ss_cold row: $text"
    harness::assert {[harness::count {^(?:tt|ss_cold|ff_hot) } $text] == 3} "rows: $text"
    source [file join $harness::root tools sizing.tcl]
    set table [sizing::read_ron $output]
    harness::assert {[dict get $table ff_hot s23] == 4864.9} "sizing reads [dict get $table ff_hot]"
}
harness::case "ron table fails on a missing corner" {
    set figures [ron_table_tests::good]
    dict unset figures ff_hot
    set folder [ron_table_tests::runs ron_no_corner $figures]
    harness::assert {[catch {ron_table::write $folder [file join $folder ron_table.txt] abc1234} message]} "a missing log passed"
    harness::assert {[string match "*no run log*ff_hot*" $message]} "message: $message"
    harness::assert {![file exists [file join $folder ron_table.txt]]} "a table was left behind"
}
harness::case "ron table fails on a log without a figure" {
    set folder [ron_table_tests::runs ron_no_figure [dict replace [ron_table_tests::good] tt {}]]
    harness::assert {[catch {ron_table::write $folder [file join $folder ron_table.txt] abc1234} message]} "a missing figure passed"
    harness::assert {[string match "*printed no ron_s4_ohm_um*" $message]} "message: $message"
}
harness::case "ron table fails on a garbled figure" {
    set folder [ron_table_tests::runs ron_garbled [dict replace [ron_table_tests::good] ss_cold "ron_s4_ohm_um = nan"]]
    harness::assert {[catch {ron_table::write $folder [file join $folder ron_table.txt] abc1234} message]} "a garbled figure passed"
    harness::assert {[string match "*printed ron_s4_ohm_um = 'nan'*" $message]} "message: $message"
}
harness::case "ron table fails on a negative figure" {
    set folder [ron_table_tests::runs ron_negative [dict replace [ron_table_tests::good] ff_hot "ron_s4_ohm_um = -6.7e+02"]]
    harness::assert {[catch {ron_table::write $folder [file join $folder ron_table.txt] abc1234} message]} "a negative figure passed"
}
