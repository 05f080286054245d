# signoff sim runs for the recorded sweeps
namespace eval sweep {}

# run one bench with signoff sim, log its output and return its printed result lines
# A run that fails before printing a result gives one line with its last message.
proc sweep::run {label config bench corner settings log options} {
    set command [list signoff sim $config $bench --corner $corner --samples 0 {*}$options]
    foreach setting $settings { lappend command --at $setting }
    puts "$label: $bench at $corner $settings"
    set failed [catch {exec {*}$command 2>@1} text]
    set channel [open $log a]
    puts $channel "\$ [join $command]"
    puts $channel $text
    close $channel
    set lines {}
    foreach line [split $text "\n"] {
        if {[string match "$bench *:*" $line]} { lappend lines $line }
    }
    if {$failed && [llength $lines] == 0} {
        lappend lines "$bench $corner: failed ([lindex [split $text "\n"] end])"
    }
    return $lines
}

# take figures from the values of one printed line, "-" for each one missing
proc sweep::cells {values figures} {
    set cells {}
    foreach figure $figures {
        if {[regexp "(?:^|\[ ,\])${figure}=(\[^,\]+)" $values -> value]} {
            lappend cells [string trim $value]
        } else {
            lappend cells "-"
        }
    }
    return $cells
}
