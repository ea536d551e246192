# ==============================================================================
# simout.test              signoff sim's verdict, spread and run-deck lines
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -tmpdir [file join $here cases]
configure {*}$argv
source [file join $here .. tcl simout.tcl]

# ------------------------------------------------------------------------------
# verdicts
# ------------------------------------------------------------------------------

test verdict-1 {a nominal verdict with its case and range} -body {
    set verdict [simout::verdict "row fullstep_high, met on the schematic: 1.301589 V (at most 1.32) at ss_cold_bcs cload=200p; 12 values from 1.2562 to 1.3016"]
    lmap key {row verdict value unit bound limit where sample count least greatest} {
        dict get $verdict $key
    }
} -result {fullstep_high met 1.301589 V max 1.32 {ss_cold_bcs cload=200p} {} 12 1.2562 1.3016}

test verdict-2 {a sampled verdict names its worst sample} -body {
    set verdict [simout::verdict "row rest_clamp, met on the schematic: 0.0001368478 uA (at most 2) at tt iload=50u vdd=3.6 sample 2; 3 values from 0.00012859 to 0.00013685"]
    lmap key {value bound where sample count} {dict get $verdict $key}
} -result {0.0001368478 max {tt iload=50u vdd=3.6} 2 3}

test verdict-3 {a missed lower bound, with the count outside dropped} -body {
    set verdict [simout::verdict "row phase_margin, missed on the schematic: 36.07 deg (at least 45) at ss_cold cload=200p iload=10m; 36 values from 36.07 to 102.69, 9 outside"]
    lmap key {verdict bound limit where greatest} {dict get $verdict $key}
} -result {missed min 45 {ss_cold cload=200p iload=10m} 102.69}

test verdict-4 {no unit, no range} -body {
    set verdict [simout::verdict "row ratio, met on the schematic (stretch): 0.5 (at most 1) at tt"]
    lmap key {status value unit limit where count} {dict get $verdict $key}
} -result {{met on the schematic (stretch)} 0.5 {} 1 tt {}}

test verdict-5 {a line that is no verdict fails} -body {
    catch {simout::verdict "function tt: error_pct=0.16475"}
} -result 1

test verdict-6 {a verdict without a readable limit fails} -body {
    catch {simout::verdict "row x, met on the schematic: 1.2 V (below 1.3) at tt"}
} -result 1

test verdict-7 {a row's verdict picked from a command's lines} -body {
    set rows [list \
        "row rest_tail_boost, met on the schematic: 0.006758567 nA (at most 50) at tt iload=50u vdd=3.6 sample 2; 3 values from 0.0055656 to 0.0067586" \
        "row rest_clamp, met on the schematic: 0.0001368478 uA (at most 2) at tt iload=50u vdd=3.6 sample 2; 3 values from 0.00012859 to 0.00013685"]
    set verdict [simout::rowVerdict $rows rest_clamp]
    list [dict get $verdict value] [expr {[dict get $verdict line] eq [lindex $rows 1]}]
} -result {0.0001368478 1}

test verdict-8 {a row that signoff did not judge fails} -body {
    catch {simout::rowVerdict {} rest_clamp} message
    set message
} -result {signoff judged no row rest_clamp}

test limit-1 {limits as the records write them} -body {
    list [simout::limitText [dict create bound min limit 45 unit deg]] \
        [simout::limitText [dict create bound max limit 1 unit ""]]
} -result {{at least 45 deg} {at most 1}}

# ------------------------------------------------------------------------------
# spreads
# ------------------------------------------------------------------------------

test spread-1 {range and sigma of a mismatch line} -body {
    simout::spread {0.0033243..0.0043834(sigma 0.000557)}
} -result {0.0033243 0.0043834 0.000557}

test spread-2 {a single value, and a negative range without sigma} -body {
    list [simout::spread 1.2] [simout::spread -5.8369..-3.3968]
} -result {{1.2 1.2 {}} {-5.8369 -3.3968 {}}}

test spread-3 {a word fails} -body {
    catch {simout::spread FAILED}
} -result 1

# ------------------------------------------------------------------------------
# run decks
# ------------------------------------------------------------------------------

test corner-1 {process, supply, temperature and passives of a run} -setup {
    set path [makeFile "* run at ss, 2.5 V, -40 C, res bcs, cap bcs, hbt bcs\n.temp -40\n" run_bcs.sp]
} -body {
    simout::corner $path
} -cleanup {
    removeFile run_bcs.sp
} -result {process ss vdd 2.5 temp -40 res bcs cap bcs hbt bcs}

test corner-2 {passives left at the kit's default} -setup {
    set path [makeFile "* run at tt, 3.3 V, 27 C\n" run_tt.sp]
} -body {
    simout::corner $path
} -cleanup {
    removeFile run_tt.sp
} -result {process tt vdd 3.3 temp 27 res - cap - hbt -}

test corner-3 {a deck without the line fails} -setup {
    set path [makeFile "* rest bench\n" run_none.sp]
} -body {
    catch {simout::corner $path}
} -cleanup {
    removeFile run_none.sp
} -result 1


# ------------------------------------------------------------------------------
# problems of one command
# ------------------------------------------------------------------------------

proc parsedOf {failedRuns rows unparsed} {
    set runs {}
    foreach failed $failedRuns {
        lappend runs [dict create bench rest where tt failed $failed reason "no value"]
    }
    dict create runs $runs rows $rows unparsed $unparsed notes {}
}

test problems-1 {a missed row explains a non-zero exit} -body {
    simout::problems cases [dict create status 1] \
        [parsedOf {0 0} {"row rest_clamp, missed on the schematic: 3 uA (at most 2) at tt"} {}]
} -result {}

test problems-2 {an exit code that nothing explains fails} -body {
    simout::problems cases [dict create status 1] [parsedOf {0} {"row rest_clamp, met on the schematic: 1 uA (at most 2) at tt"} {}]
} -result {{cases: signoff sim exited 1 with no failed run or missed row}}

test problems-3 {a failed run is listed, or only counted} -body {
    list [simout::problems cases [dict create status 1] [parsedOf {1} {} {}]] \
        [simout::problems cases [dict create status 1] [parsedOf {1} {} {}] 0]
} -result {{{cases: rest at tt: no value}} {}}

test problems-4 {unparsed lines and a command that did not run} -body {
    simout::problems cases [dict create status -1] [parsedOf {} {} {garbled}]
} -result {{cases: unparsed line: garbled} {cases: signoff sim did not run}}

cleanupTests
