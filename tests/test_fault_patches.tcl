namespace eval fault_patch_tests {}

# Each planted fault of signoff/sc2to1.toml must still apply to the
# sources, or the faults step fails only at the end of a whole run.
proc fault_patch_tests::patches {} {
    set patches [regexp -all -inline -line {^patch = "([^"]+)"$} [harness::contents [file join $harness::root signoff sc2to1.toml]]]
    set paths {}
    foreach {- path} $patches {
        lappend paths $path
    }
    return $paths
}

harness::case "every fault of the configuration names a patch" {
    harness::assert {[llength [fault_patch_tests::patches]] >= 5} "fewer than five patches in signoff/sc2to1.toml: [fault_patch_tests::patches]"
}

foreach path [fault_patch_tests::patches] {
    harness::case "fault patch [file tail $path] applies and says it is a test bug" [list apply {{path} {
        set file [file join $harness::root $path]
        harness::assert {[file isfile $file]} "no file $path"
        harness::assert {[string match "Deliberate test bug:*" [harness::contents $file]]} "$path does not begin with 'Deliberate test bug:'"
        set status [catch {exec patch -p1 --dry-run --batch -d $harness::root < $file 2>@1} output]
        harness::assert {$status == 0} "$path does not apply: $output"
    }} $path]
}

# A patch whose context no longer matches must be refused.
harness::case "a stale patch is refused" {
    set folder [harness::folder fault_stale]
    set channel [open [file join $folder stale.patch] w]
    puts $channel "Deliberate test bug: a stale context line."
    puts $channel "--- a/signoff/sc2to1.toml"
    puts $channel "+++ b/signoff/sc2to1.toml"
    puts $channel "@@ -1,1 +1,1 @@"
    puts $channel "-include = \"signoff/nokit.limits.toml\""
    puts $channel "+include = \"signoff/other.limits.toml\""
    close $channel
    set status [catch {exec patch -p1 --dry-run --batch -d $harness::root < [file join $folder stale.patch] 2>@1} output]
    harness::assert {$status != 0} "a stale patch applied: $output"
}
