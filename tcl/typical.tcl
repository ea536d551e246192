# ==============================================================================
# typical.tcl              every bench of the whole circuit at tt
# ==============================================================================

set config [lindex $argv 0]
if {$config eq ""} {
    set config signoff/kusadaptldo.toml
}

# benches named in the configuration
set benches {}
set stream [open $config]
foreach line [split [read $stream] \n] {
    if {[regexp {^\s*deck\s*=\s*"benches/([A-Za-z0-9_-]+)\.sp"} $line -> name]} {
        lappend benches $name
    }
}
close $stream
if {[llength $benches] == 0} {
    puts stderr "no deck is named in $config"
    exit 1
}

# mismatch rows left out, so each bench runs once
set status 0
if {[catch {exec signoff sim $config {*}$benches --corner tt --samples 0 >@ stdout 2>@ stderr}]} {
    set status 1
}
exit $status
