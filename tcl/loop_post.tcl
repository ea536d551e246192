# ==============================================================================
# loop_post.tcl            margins of both loop.sp breaks
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
    puts stderr "loop_post: SIGNOFF_DIR is not set to a run folder"
    exit 1
}

# break   raw prefix  node     source  description
set breaks {
    vfb     loop_vfb    vfbamp   vinjfb  "main loop, broken at VFB"
    pg      loop_pg     pggate   vinjpg  "Miller loop, broken at PG"
}

set failed 0
foreach {break prefix node source description} $breaks {
    set base [file join $env(SIGNOFF_DIR) $prefix]
    if {[catch {loopgain::fromFiles ${base}_v.raw ${base}_i.raw $node $source} result]} {
        puts "$description: FAILED, $result"
        puts stderr "loop_post: $description: $result"
        set failed 1
        continue
    }

    set crossings {}
    foreach crossing [dict get $result crossings] {
        lappend crossings [format "%.4g Hz (%.1f deg)" \
            [dict get $crossing frequency] [dict get $crossing pm]]
    }
    puts [format "%s: T is %.1f dB at %.1f deg at the lowest frequency, %d counterclockwise turn(s) about -1" \
        $description [dict get $result dcDb] [dict get $result dcPhase] [dict get $result encirclements]]
    puts "$description: 0 dB at [join $crossings {, }]"
    puts [format "%-14s = %.2f" pm_deg [dict get $result pm]]
    puts [format "%-14s = %.2f" pm_${break}_deg [dict get $result pm]]
    if {[dict get $result gm] eq ""} {
        puts "$description: no phase crossing of -180 deg below 0 dB, gain margin not printed"
    } else {
        puts "$description: -180 deg at [format %.4g [dict get $result gmFrequency]] Hz"
        puts [format "%-14s = %.2f" gm_db [dict get $result gm]]
        puts [format "%-14s = %.2f" gm_${break}_db [dict get $result gm]]
    }
    puts [format "%-14s = %.2f" t10k_db [dict get $result spotDb]]
    puts [format "%-14s = %.2f" t10k_${break}_db [dict get $result spotDb]]
}

exit $failed
