# ==============================================================================
# keep_drivers.tcl         holds the switch drivers and their nets
# ==============================================================================

# supply pins
# global_connect skips every instance marked dont_touch, so the drivers'
# VDD and VSS are connected here, before they are marked.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# drivers and port nets
for {set k 1} {$k <= 15} {incr k} {
    set_dont_touch [get_cells u_drive_$k]
    set_dont_touch [get_nets SW$k]
}
