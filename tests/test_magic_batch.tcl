# ------------------------------------------------------------------------------
# test_magic_batch.tcl : exit status and clean-up of tools/magic-batch
# ------------------------------------------------------------------------------

set batch_cases [file join $harness::root tests cases magic_batch]
set batch_tmp [file join [harness::scratch] magic_batch_tmp]

# Runs magic-batch with its own empty TMPDIR; returns {code output left}.
proc batch_run {script args} {
    file delete -force $::batch_tmp
    file mkdir $::batch_tmp
    set saved [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : ""}]
    set ::env(TMPDIR) $::batch_tmp
    set result [harness::magic $script {*}$args]
    if {$saved eq ""} {
        unset ::env(TMPDIR)
    } else {
        set ::env(TMPDIR) $saved
    }
    lappend result [glob -nocomplain -directory $::batch_tmp *]
    return $result
}

harness::test "magic-batch passes the arguments and exits 0" {
    lassign [batch_run [file join $batch_cases draws.tcl] one two] code output
    expr {$code == 0 && [string match "*ARGS one two*" $output]}
}

harness::test "magic-batch exits 1 when the script stops with an error" {
    lassign [batch_run [file join $batch_cases stops.tcl]] code output
    expr {$code == 1 && [string match "*BEFORE*ERROR: stopped on purpose*" $output]}
}

harness::test "magic-batch fails a script that does not exist" {
    lassign [batch_run [file join $batch_cases no_such_script.tcl]] code output
    expr {$code != 0}
}

foreach script {draws.tcl stops.tcl} {
    harness::test "magic-batch leaves no folder behind after $script" {
        lassign [batch_run [file join $batch_cases $script]] code output left
        expr {[llength $left] == 0}
    }
}
