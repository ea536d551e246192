# ==============================================================================
# sim.tcl                  one bench at one corner through signoff
# ==============================================================================

lassign $argv config bench corner
if {$config eq "" || $bench eq "" || $corner eq ""} {
    puts stderr "usage: tclsh tcl/sim.tcl CONFIG BENCH CORNER"
    exit 2
}
if {[catch {exec signoff sim $config $bench --corner $corner >@ stdout 2>@ stderr}]} {
    exit 1
}
