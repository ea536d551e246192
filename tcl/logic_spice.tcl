# ==============================================================================
# logic_spice.tcl          transistor netlist of the routed trim logic
# ==============================================================================

proc die {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set root    [file dirname [file dirname [file normalize [info script]]]]
set results [file join $root build flow results ihp-sg13g2 ldo_trim base]
set folder  [file join $root build flow spice]
set output  [file join $root spice ldo_trim.spice]
set pdk     [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne "" ? $env(PDK_ROOT) : "/opt/pdk"}]
set library [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

set ports {SCK SDI LOAD RST_N}
for {set k 1} {$k <= 15} {incr k} {
    lappend ports SW$k
}
lappend ports VDD VSS

foreach tool {openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        die "$tool is not on PATH"
    }
}
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.v] $library] {
    if {![file readable $path]} {
        die "missing $path (run make flow)"
    }
}
file delete -force $folder
file mkdir $folder

# ------------------------------------------------------------------------------
# cell library
# ------------------------------------------------------------------------------
# Each kit subcircuit becomes a Yosys black box with the subcircuit's own pin
# order, so that write_spice lists the pins as the library expects them.

set stubs {}
foreach line [split [slurp $library] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set pins [regexp -all -inline {\S+} $pins]
        dict set subcircuits $cell $pins
        append stubs "(* blackbox *)\nmodule $cell ([join $pins {, }]);\n"
        foreach pin $pins {
            append stubs "    inout $pin;\n"
        }
        append stubs "endmodule\n"
        set current $cell
        dict set devices $cell 0
    } elseif {[info exists current] && [regexp -nocase {^\.ends} $line]} {
        unset current
    } elseif {[info exists current] && [regexp {^[XxMm]\S*\s.*\msg13_(lv|hv)_(nmos|pmos)\M} $line]} {
        dict incr devices $current
    }
}
set channel [open [file join $folder cells.v] w]
puts -nonewline $channel $stubs
close $channel

# ------------------------------------------------------------------------------
# routed netlist with its supplies
# ------------------------------------------------------------------------------
# The flow's own 6_final.v has no supply pins, so the same final database is
# written again with them. Fill cells are left out, as in 6_final.v.

set template {
    read_db @DATABASE@
    set spacers {}
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            if {[$master getType] eq "CORE_SPACER"} {
                lappend spacers [$master getName]
            }
        }
    }
    foreach inst [[ord::get_db_block] getInsts] {
        set master [[$inst getMaster] getName]
        if {$master in $spacers} {
            puts "spacer $master"
        }
    }
    write_verilog -include_pwr_gnd -remove_cells $spacers @NETLIST@
}
set script [file join $folder supplies.tcl]
set channel [open $script w]
puts $channel [string map [list @DATABASE@ [file join $results 6_final.odb] \
    @NETLIST@ [file join $folder ldo_trim.v]] $template]
close $channel
set log [file join $folder supplies.log]
if {[catch {exec openroad -no_init -exit $script >& $log}] || ![file exists [file join $folder ldo_trim.v]]} {
    die "openroad could not write the netlist (see $log)"
}
set fill {}
foreach {-> master} [regexp -all -line -inline {^spacer (\S+)$} [slurp $log]] {
    dict incr fill $master
}

# ------------------------------------------------------------------------------
# SPICE from Yosys
# ------------------------------------------------------------------------------
# write_spice gives the top module a .subckt only when it is not marked top.

set script [file join $folder write_spice.ys]
set channel [open $script w]
puts $channel "read_verilog -lib [file join $folder cells.v]"
puts $channel "read_verilog [file join $folder ldo_trim.v]"
puts $channel "hierarchy -top ldo_trim"
puts $channel "setattr -mod -unset top ldo_trim"
puts $channel "write_spice -inames [file join $folder yosys.spice]"
close $channel
set log [file join $folder write_spice.log]
if {[catch {exec yosys -q -s $script >& $log}] || ![file exists [file join $folder yosys.spice]]} {
    die "yosys could not write SPICE (see $log)"
}

# ------------------------------------------------------------------------------
# checks and names
# ------------------------------------------------------------------------------

set rows {}
set missing {}
set renamed {}
set inside 0
set transistors 0
foreach line [split [slurp [file join $folder yosys.spice]] \n] {
    if {[regexp -nocase {^\.subckt\s+ldo_trim\s+(.*)$} $line -> found]} {
        set found [regexp -all -inline {\S+} $found]
        if {[lsort $found] ne [lsort $ports]} {
            die "the subcircuit's ports are $found"
        }
        set inside 1
        continue
    }
    if {!$inside || [string trim $line] eq ""} {
        continue
    }
    if {[regexp -nocase {^\.ends} $line]} {
        set inside 0
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    set cell [lindex $fields end]
    if {![string match X* [lindex $fields 0]]} {
        die "unexpected line in Yosys's netlist: $line"
    }
    if {![dict exists $subcircuits $cell]} {
        dict incr missing $cell
        continue
    }
    if {[lrange $fields end-2 end-1] ne {VDD VSS}} {
        die "[lindex $fields 0] ($cell) is not on VDD and VSS"
    }

    # ngspice takes letters, digits and underscores in a node name
    set nodes {}
    foreach node [lrange $fields 1 end-1] {
        set name [regsub -all {[^A-Za-z0-9_]} $node _]
        if {[dict exists $renamed $name] && [dict get $renamed $name] ne $node} {
            die "nodes $node and [dict get $renamed $name] both become $name"
        }
        dict set renamed $name $node
        lappend nodes $name
    }
    lappend rows [list [lindex $fields 0] [join $nodes] $cell]
    incr transistors [dict get $devices $cell]
}
set cells [llength $rows]

# the same cells as the flow's own netlist
set expected [llength [regexp -all -line -inline {^\s*sg13g2_\w+\s+\S+\s*\(} [slurp [file join $results 6_final.v]]]]
if {$cells + [tcl::mathop::+ 0 {*}[dict values $missing]] != $expected} {
    die "$cells cells written, 6_final.v holds $expected"
}
if {$transistors == 0} {
    die "the netlist holds no transistor"
}

# ------------------------------------------------------------------------------
# output
# ------------------------------------------------------------------------------

proc counted {table} {
    if {[dict size $table] == 0} {
        return "none"
    }
    set items {}
    foreach master [lsort [dict keys $table]] {
        lappend items "[dict get $table $master] $master"
    }
    return [join $items ", "]
}

set width 0
foreach row $rows {
    set width [expr {max($width, [string length [lindex $row 1]])}]
}
set channel [open $output w]
puts $channel "* =============================================================================="
puts $channel "* ldo_trim.spice           routed trim logic on the kit's cells"
puts $channel "* =============================================================================="
puts $channel "* Generated by tcl/logic_spice.tcl from the flow's final netlist; not edited by hand."
puts $channel "* $cells cells, $transistors transistors."
puts $channel "* Fill cells left out, physical only: [counted $fill]."
puts $channel "* Cells left out for want of a subcircuit: [counted $missing]."
puts $channel ""
puts $channel ".subckt ldo_trim [join $ports]"
puts $channel ""
foreach row $rows {
    lassign $row instance nodes cell
    puts $channel [format "%-4s %-*s  %s" $instance $width $nodes $cell]
}
puts $channel ""
puts $channel ".ends ldo_trim"
close $channel
puts "cells = $cells"
puts "transistors = $transistors"
