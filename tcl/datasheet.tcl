# ==============================================================================
# datasheet.tcl            datasheet tables from the signoff runs
# ==============================================================================

package require Tcl 8.6
package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tcl/simout.tcl
source tcl/sheet.tcl

set usage "usage: tclsh tcl/datasheet.tcl ?--reuse | --compare?"
set mode run
if {[llength $argv] > 1} {
    puts stderr $usage
    exit 2
} elseif {[llength $argv] == 1} {
    switch -- [lindex $argv 0] {
        --reuse   { set mode reuse }
        --compare { set mode compare }
        default   { puts stderr $usage; exit 2 }
    }
}

set macro     kusadaptldo
set core      ldo_core
set documents {doc/datasheet.md README.md}
set corners   {ss_cold tt ff_hot}

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}


# A table or log that can't be read stops the script; nothing is written.
try {

# ------------------------------------------------------------------------------
# signoff runs
# ------------------------------------------------------------------------------

set configs [lsort [glob -nocomplain signoff/*.toml]]
set configs [lsearch -all -inline -not -glob $configs *.limits.toml]
if {[llength $configs] == 0} {
    fail "no configuration in signoff/"
}

set verdicts [dict create]
foreach config $configs {
    set name [file rootname [file tail $config]]
    if {$mode eq "run"} {
        set log build/datasheet/$name.log
        file mkdir build/datasheet
        puts "== signoff run $config"
        catch {exec signoff run $config >& $log}
        set last [lindex [split [string trimright [sheet::slurp $log]] \n] end]
        if {![regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
            fail "$config did not pass: $last"
        }
    }
    set verdict [dict get [json::json2dict [sheet::slurp build/signoff/$name/report.json]] verdict]
    if {$verdict ni {PASS OPEN}} {
        fail "the last signoff run of $config ended in $verdict"
    }
    dict set verdicts $name "SIGNOFF $verdict"
}

# ------------------------------------------------------------------------------
# what the runs left
# ------------------------------------------------------------------------------

proc report {name} {
    json::json2dict [sheet::slurp build/signoff/$name/report.json]
}




# ------------------------------------------------------------------------------
# sources
# ------------------------------------------------------------------------------

proc blockName {cell} {
    if {[string match sg13g2_* $cell]} {
        return "kit cells"
    }
    set name [regsub {^ldo_} $cell ""]
    set names {pass "pass device" error_amp "error amplifier" trim "trim register"}
    if {[dict exists $names $name]} {
        return [dict get $names $name]
    }
    string map {_ " "} $name
}

proc joinAnd {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# trim logic benches, which simulate no cell of the macro
set logicSources {
    trim_logic {"RTL" "trim logic RTL with the kit's cell models, in Icarus"}
    trim_reset {"RTL" "trim logic RTL with the kit's cell models, in Icarus"}
    trim_flow  {"routed logic" "trim logic routed by the stock OpenROAD flow, timed at the slow and fast Liberty corners"}
}

# Where a bench's figures come from, read from the cells that signoff gave
# its first run, or from the deck's own includes for a block bench. Returns a
# short label and the whole description.
proc benchSource {name bench} {
    global logicSources
    if {[dict exists $logicSources $bench]} {
        return [dict get $logicSources $bench]
    }
    set folders [lsort [glob -nocomplain -type d build/signoff/$name/spec/$bench/*]]
    if {[llength $folders] == 0} {
        fail "no run folder of bench $bench in build/signoff/$name/spec"
    }
    set folder [lindex $folders 0]
    set extracted {}
    set schematic {}
    foreach line [lrange [split [sheet::slurp $folder/cells.spice] \n] 1 end] {
        if {[regexp {^\* (\S+), extracted by Magic$} $line -> cell]} {
            lappend extracted [blockName $cell]
        } elseif {[regexp {^\* (\S+)$} $line -> cell] && [blockName $cell] ni $schematic} {
            lappend schematic [blockName $cell]
        }
    }
    if {[llength $extracted] + [llength $schematic] == 0} {
        set deck benches/$bench.sp
        foreach {-> file} [regexp -all -inline -line {^\.include\s+\S*/(\S+)\.spice} [sheet::slurp $deck]] {
            lappend schematic [blockName $file]
        }
        if {[llength $schematic] == 0} {
            fail "no cells and no includes for bench $bench"
        }
        set full "[joinAnd $schematic] schematic"
        return [list $full $full]
    }
    set parts {}
    if {[llength $extracted] > 0} {
        lappend parts "extracted [joinAnd $extracted]"
    }
    if {[llength $schematic] > 0} {
        lappend parts "schematic [joinAnd $schematic]"
    }
    set full [join $parts ", "]
    set label [expr {[llength $extracted] > 0 ? "extracted [lindex $extracted 0]" : "schematic"}]
    # the register on its own cells, where it acts during the run
    if {"trim register" in $schematic} {
        append label ", trim register"
    }
    # the model bench is the one command bench that runs the Verilog-A model
    if {$bench eq "model"} {
        return [list "model, $label" "Verilog-A model fitted to runs of the $full"]
    }
    return [list $label $full]
}

# ------------------------------------------------------------------------------
# numbers
# ------------------------------------------------------------------------------





# ------------------------------------------------------------------------------
# markdown
# ------------------------------------------------------------------------------


# ------------------------------------------------------------------------------
# rows of the macro
# ------------------------------------------------------------------------------

set macroReport [report $macro]
set tables      [sheet::tableRows build/signoff/$macro/spec/table.md]
set valueMap    [sheet::values build/signoff/$macro/spec/values.csv]
set figureMap   [sheet::figures signoff/$macro.toml]
set locked      [dict keys [sheet::figures signoff/$macro.limits.toml]]

# values.csv and table.md list the rows in the same order; the worst value
# of each row must agree between them.
set names [dict keys $valueMap]
if {[llength $names] != [llength $tables]} {
    fail "[llength $names] rows in values.csv against [llength $tables] in table.md"
}

# name -> dict of about, limit, unit, worst, where, least, greatest, status,
# typical, bench, source
set rows [dict create]
set sources [dict create]
foreach name $names table $tables {
    lassign $table about limit worst unit where least greatest status
    if {![dict exists $figureMap $name]} {
        fail "no figure for row $name in signoff/$macro.toml"
    }
    set bench [lindex [split [dict get $figureMap $name] .] 0]
    if {![dict exists $sources $bench]} {
        dict set sources $bench [benchSource $macro $bench]
    }
    set typical {}
    set all {}
    foreach pair [dict get $valueMap $name] {
        lassign $pair place value
        lappend all $value
        if {[lindex $place 0] eq "tt"} {
            lappend typical $value
        }
    }
    if {[llength $typical] == 0} {
        fail "row $name has no value at tt"
    }
    set low [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    if {![sheet::agrees $least $low] || ![sheet::agrees $greatest $high] || ![sheet::agrees $worst [sheet::worst $limit $all]]} {
        fail "row $name: table.md gives $worst from $least to $greatest, values.csv $low to $high"
    }
    dict set rows $name [dict create about $about limit $limit unit $unit \
        worst [sheet::worst $limit $all] where $where least $low greatest $high status $status \
        typical [sheet::worst $limit $typical] bench $bench source [lindex [dict get $sources $bench] 0] \
        stretch [string match "*(stretch)*" $status] locked [expr {$name in $locked}]]
}

proc rowCells {row name} {
    set unit [dict get $row unit]
    set status [dict get $row status]
    set verdict [expr {[string match "missed*" $status] ? "unmet" : "met"}]
    if {[dict get $row stretch]} {
        append verdict ", stretch"
    }
    list $name [dict get $row about] [sheet::number [dict get $row least]] \
        [sheet::number [dict get $row typical]] [sheet::number [dict get $row greatest]] $unit \
        [sheet::limitText [dict get $row limit] $unit] [dict get $row where] $verdict \
        [dict get $row source] [dict get $row bench]
}

set header {Row Parameter Min Typ Max Unit Limit "Worst at" Verdict Source Bench}
set specRows {}
set ownRows {}
set trimRows {}
set specShort {}
set ownShort {}
foreach name $names {
    set row [dict get $rows $name]
    set worst "[sheet::number [dict get $row worst]] [dict get $row unit]"
    if {[string match "missed*" [dict get $row status]]} {
        append worst ", unmet"
    }
    set short [list $name [sheet::limitText [dict get $row limit] [dict get $row unit]] $worst \
        [dict get $row where] [dict get $row source]]
    if {[dict get $row locked]} {
        lappend specRows [rowCells $row $name]
        lappend specShort $short
    } elseif {[string match trim_* $name]} {
        # the trim's rows have their own table in the trim section
        lappend trimRows [rowCells $row $name]
        lappend ownShort $short
    } else {
        lappend ownRows [rowCells $row $name]
        lappend ownShort $short
    }
}
set shortHeader {Row Limit "Worst figure" Where Source}

set sourceRows {}
foreach label [lsort -unique [lmap {bench pair} $sources {lindex $pair 0}]] {
    set benches {}
    set full ""
    dict for {bench pair} $sources {
        if {[lindex $pair 0] eq $label} {
            lappend benches $bench
            set full [lindex $pair 1]
        }
    }
    lappend sourceRows [list $label $full [join $benches {, }]]
}
set sourceHeader {Source "What was simulated" Benches}

# ------------------------------------------------------------------------------
# printed figures of the runs
# ------------------------------------------------------------------------------

# name -> list of values printed by every run of a bench whose folder
# matches the pattern
proc printed {bench pattern} {
    global macro
    set folders [lsort [glob -nocomplain -type d build/signoff/$macro/spec/$bench/$pattern]]
    if {[llength $folders] == 0} {
        fail "no run of bench $bench matching $pattern"
    }
    set result [dict create]
    foreach folder $folders {
        set logs [glob -nocomplain $folder/command.log $folder/run.log]
        if {[llength $logs] == 0} {
            fail "no log in $folder"
        }
        dict for {name list} [simout::figures [lindex $logs 0]] {
            foreach value $list {
                dict lappend result $name $value
            }
        }
    }
    return $result
}

proc span {values} {
    set values [lsort -real $values]
    set low [sheet::number [lindex $values 0]]
    set high [sheet::number [lindex $values end]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc need {figures name where} {
    if {![dict exists $figures $name]} {
        fail "$where printed no $name"
    }
    dict get $figures $name
}

# model agreement at each corner
set modelRows {}
foreach corner $corners {
    set figures [printed model $corner]
    set row [list $corner]
    foreach name {undershoot_transistors_mv undershoot_model_mv undershoot_error_pct
                  quiescent_fit_ua pg_pole_10m_mhz} {
        lappend row [span [need $figures $name "model bench at $corner"]]
    }
    lappend modelRows $row
}
set modelHeader {Corner "Undershoot, transistors (mV)" "Undershoot, model (mV)" "Error (%)"
                 "Quiescent, model (uA)" "PG pole at 10 mA (MHz)"}

# supply current beyond the load at 10 mA, over supplies and samples
set groundRows {}
foreach corner $corners {
    set figures [printed rest "${corner}_iload_10m_*"]
    set offsets [printed rest "${corner}_iload_50u_*"]
    lappend groundRows [list $corner [span [need $figures ground_ua "rest bench at $corner, 10 mA"]] \
        [span [need $offsets rest_offset_mv "rest bench at $corner, 50 uA"]]]
}
set groundHeader {Corner "Ground current at 10 mA (uA)" "VFB - VREF at 50 uA (mV)"}

# ------------------------------------------------------------------------------
# the drawn core, faults and verdicts
# ------------------------------------------------------------------------------

set coreReport [report $core]
set coreFigures [dict get $coreReport figures]
foreach key [list $core.area_um2 $core.wiring_fF] {
    if {![dict exists $coreFigures $key]} {
        fail "build/signoff/$core/report.json has no $key"
    }
}
set layoutRows {}
foreach check {drc lvs pex} {
    foreach item [dict get $coreReport checks $check items] {
        lappend layoutRows [list [string toupper $check] [dict get $item status] [dict get $item text]]
    }
}
foreach table [sheet::tableRows build/signoff/$core/spec/table.md] {
    lassign $table about limit worst unit where
    set verdict [expr {[string match "met*" [lindex $table 7]] ? "pass" : "fail"}]
    lappend layoutRows [list $about $verdict \
        "[sheet::number $worst] $unit at $where, limit [sheet::limitText $limit $unit]"]
}
lappend layoutRows [list area - "[format %.0f [dict get $coreFigures $core.area_um2]] um²"]
set layoutHeader {Check Status Result}

set faultRows {}
foreach name [dict keys $verdicts] {
    foreach item [dict get [report $name] checks faults items] {
        lappend faultRows [list [dict get $item name] signoff/$name.toml \
            [dict get $item status] [dict get $item text]]
    }
}
set faultHeader {Fault Configuration Status Result}

set verdictRows {}
dict for {name last} $verdicts {
    lappend verdictRows [list signoff/$name.toml $last]
}
set verdictHeader {Configuration Verdict}

set pendingRows {}
foreach line [split [sheet::slurp signoff/pending] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
        fail "unparsed line in signoff/pending: $line"
    }
    lappend pendingRows [list $key $reason]
}
set pendingHeader {Item Reason}

# ------------------------------------------------------------------------------
# the run itself
# ------------------------------------------------------------------------------

set version [dict get $macroReport version]
set date [clock format [file mtime build/signoff/$macro/report.json] -format %Y-%m-%d -gmt 1]
# The run is named by the last commit that changed a file that the runs read,
# and by any such file changed since. The document generators do not count.
set design [list spice benches layout model rtl flow signoff tcl tests/faults \
    ":!tcl/datasheet.tcl" ":!tcl/plots.tcl" ":!tcl/sheet.tcl" ":!signoff/pending"]
if {[catch {exec git log -1 --format=%h -- {*}$design} commit] || $commit eq ""} {
    fail "git log found no commit of the design files: $commit"
}
set changed [exec git status --porcelain --untracked-files=no -- {*}$design]
set changed [lmap line [split $changed \n] {string range $line 3 end}]
set runText "Generated by tcl/datasheet.tcl from signoff $version, `signoff run` of\
    [joinAnd [lmap name [dict keys $verdicts] {format signoff/%s.toml $name}]] on $date,\
    on the design files of commit $commit"
if {[llength $changed] > 0} {
    append runText " with uncommitted changes to [joinAnd $changed]"
}
append runText "."

# ------------------------------------------------------------------------------
# blocks
# ------------------------------------------------------------------------------

set blocks [dict create \
    run           $runText \
    spec          [sheet::markdown $header $specRows] \
    own           [sheet::markdown $header $ownRows] \
    trim          [sheet::markdown $header $trimRows] \
    spec_short    [sheet::markdown $shortHeader $specShort] \
    own_short     [sheet::markdown $shortHeader $ownShort] \
    model         [sheet::markdown $modelHeader $modelRows] \
    ground        [sheet::markdown $groundHeader $groundRows] \
    sources       [sheet::markdown $sourceHeader $sourceRows] \
    layout        [sheet::markdown $layoutHeader $layoutRows] \
    faults        [sheet::markdown $faultHeader $faultRows] \
    verdicts      [sheet::markdown $verdictHeader $verdictRows] \
    pending       [sheet::markdown $pendingHeader $pendingRows]]


set stale {}
foreach path $documents {
    lassign [sheet::fill [sheet::slurp $path] $blocks tcl/datasheet.tcl] text changed
    if {$mode eq "compare"} {
        foreach name [lsearch -all -inline -not -exact $changed run] {
            lappend stale "$path ($name)"
        }
        continue
    }
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    puts "wrote $path"
}

if {$mode eq "compare"} {
    if {[llength $stale] > 0} {
        puts "datasheet: tables differ from this run: [join $stale {, }]"
        exit 1
    }
    puts "datasheet: every generated table agrees with this run"
}

} trap SHEET {message} {
    fail $message
}
