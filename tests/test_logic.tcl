# Logic bench count tests
source [file join [file dirname [info script]] .. lib logic.tcl]

# a log as the testbench prints it, with the count lines given
proc bench_log {args} {
    return [join [concat {"logic bench: trim step 1.10 mV" "sweep 0: offset -19.80 mV, code 0 of 0"} \
        {"  FAIL CODE: code 3, expected 4 (at 37.8 us)"} $args {"$finish called at 7633087000 (1ps)"}] \n]
}

# a scratch folder for the tool checks
proc scratch_folder {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        "kilvane_logic_[pid]_[incr ::harness::serial]"]
    file mkdir $folder
    return $folder
}

harness::check "a printed count is read" {
    harness::near [logic::count [bench_log "failures = 17"] failures] 17 0 "failures"
    set log [bench_log "unknown_outputs = 0" "failures = 2"]
    harness::near [logic::count $log unknown_outputs] 0 0 "unknown outputs"
    harness::near [logic::count [bench_log "failures = 010"] failures] 10 0 "count with a leading zero"
}

harness::check "a longer name that begins with the count's name is not the count" {
    harness::near [logic::count [bench_log "failures_seen = 4" "failures = 1"] failures] 1 0 "failures"
}

harness::check "a missing count fails" {
    harness::fails {logic::count [bench_log] failures} "*no count of failures*"
    harness::fails {logic::count "" unknown_outputs} "*no count of unknown_outputs*"
}

harness::check "a garbled count fails" {
    foreach line {"failures = " "failures = 3x" "failures = -1" "failures = 2.5" "failures: 0" "failures=0"} {
        harness::fails {logic::count [bench_log $line] failures} "*holds no count*"
    }
}

harness::check "two counts fail, whether they disagree or agree" {
    harness::fails {logic::count [bench_log "failures = 0" "failures = 3"] failures} "*printed 2 times*"
    harness::fails {logic::count [bench_log "failures = 0" "failures = 0"] failures} "*printed 2 times*"
}

harness::check "a bench that does not compile fails" {
    set folder [scratch_folder]
    set source [file join $folder broken.sv]
    set channel [open $source w]
    puts $channel "module broken; initial begin \$display(\"failures = 0\") end endmodule"
    close $channel
    harness::fails {logic::compile broken [list $source] $folder} "*iverilog failed on broken*"
    file delete -force $folder
}

harness::check "a bench that runs past its wall limit fails" {
    set folder [scratch_folder]
    set source [file join $folder endless.sv]
    set channel [open $source w]
    puts $channel "module endless; always #1 ; endmodule"
    close $channel
    set image [logic::compile endless [list $source] $folder]
    harness::fails {logic::simulate $image [file join $folder endless.log] 1} "*ran past the limit of 1 s*"
    file delete -force $folder
}
