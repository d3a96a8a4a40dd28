# ============================================================================
# ripple.test  Tests of the ripple plot's readers
# ============================================================================
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench ripple_plot.tcl]

proc case {name} {
    return [file join $::here cases $name]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ripple_test_[pid]]
# The recorded cases come from a deck that swept the frequencies of sweep;
# the deck now sweeps those of deck_sweep.
set sweep {10 33 100 125 250 420 1000 1700 3300 7700 10000}
set deck_sweep {10 33 90 100 125 180 250 420 1000 1700 3300 7700 10000}

# A spec folder as signoff leaves it, one run log for each folder name.
# The repository ignores spec/, so the logs are kept flat in cases/.
proc lay_out {name runs} {
    set folder [file join $::scratch $name spec]
    file delete -force $folder
    foreach {run log} $runs {
        file mkdir [file join $folder ripple $run]
        file copy [case $log] [file join $folder ripple $run run.log]
    }
    return $folder
}

set known_runs {
    tt_band_1_fast_1 ripple_band1.log
    tt_band_2_fast_1 ripple_band2.log
    tt_band_3_fast_1 ripple_band3.log
    tt_fast_0        ripple_slow.log
    ss_cold_fast_1   ripple_garbled.log
}

# ----------------------------------------------------------------------------
# Deck and run logs
# ----------------------------------------------------------------------------
test deck-list {the deck's whole sweep, in kHz} -body {
    ripple::deck_frequencies $ripple::deck
} -result $deck_sweep

test deck-none {a deck without a list fails} -body {
    ripple::deck_frequencies [case ripple_band1.log]
} -returnCodes error -match glob -result {*sets no frequency list}

test log-known {each frequency keeps its own ripple and shift} -body {
    set figures [ripple::read_log [case ripple_band2.log]]
    list [lsort -integer [dict keys $figures]] [dict get $figures 250] [dict get $figures 1000]
} -result {{250 420 1000} {7.1954946019e+00 9.4440951309e-01} {2.5125531249e+01 7.4676460318e-01}}

test log-missing {a missing log fails} -body {
    ripple::read_log [case ripple_none.log]
} -returnCodes error -match glob -result {cannot read *}

test log-garbled {a figure that is not a number fails} -body {
    ripple::read_log [case ripple_garbled.log]
} -returnCodes error -match glob -result {*line 81 is not a figure: pp_mv_420khz = 1.1867977005e+0l}

test log-nan {a nan figure fails} -body {
    ripple::read_log [case ripple_nan.log]
} -returnCodes error -match glob -result {*line 81 is not a figure: pp_mv_420khz = nan}

test log-aborted {an aborted transient fails the log} -body {
    ripple::read_log [case ripple_aborted.log]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-truncated {a log without the worst figures fails} -body {
    ripple::read_log [case ripple_truncated.log]
} -returnCodes error -match glob -result {*prints no ripple_pp_mv}

test log-no-shift {a ripple without its shift fails} -body {
    ripple::read_log [case ripple_no_shift.log]
} -returnCodes error -match glob -result {*prints no shift_mv_420khz}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
test runs-known {bands merge, modes stay apart and other corners are left out} -body {
    set runs [ripple::read_runs [lay_out known $known_runs] tt $sweep]
    list [lsort -integer [dict keys [dict get $runs fast]]] [lsort -integer [dict keys [dict get $runs slow]]] \
        [dict get $runs fast 3300] [dict get $runs slow 125] \
        [ripple::worst $runs fast 0] [ripple::worst $runs slow 1]
} -result [list $sweep $sweep {3.6379548822e+01 3.6906718515e-01} {3.6507345300e+00 7.6447929904e-01} \
               3.6379548822e+01 7.7053567965e-01]

test runs-band-missing {a band that did not run leaves its frequencies missing} -body {
    ripple::read_runs [lay_out short [lrange $known_runs 0 3]] tt $sweep
} -returnCodes error -match glob -result {the fast runs at tt give no figure at 1700, 3300, 7700, 10000 kHz}

test runs-extra {a frequency that the deck does not sweep fails} -body {
    ripple::read_runs [lay_out known $known_runs] tt [lrange $sweep 1 end]
} -returnCodes error -match glob -result {*give 10 kHz, which the deck does not sweep}

test runs-twice {a frequency given by two bands fails} -body {
    ripple::read_runs [lay_out twice {tt_band_1_fast_1 ripple_band1.log tt_band_2_fast_1 ripple_band1.log}] tt $sweep
} -returnCodes error -match glob -result {tt_band_2_fast_1 gives 10 kHz again}

test runs-no-corner {a folder without the corner fails} -body {
    ripple::read_runs [lay_out known $known_runs] ff_hot $sweep
} -returnCodes error -match glob -result {*holds no run at ff_hot}

test runs-bad-log {a garbled log in a band fails the whole read} -body {
    ripple::read_runs [lay_out bad {tt_band_1_fast_1 ripple_band1.log tt_band_2_fast_1 ripple_garbled.log}] tt $sweep
} -returnCodes error -match glob -result {*is not a figure*}

# ----------------------------------------------------------------------------
# Recorded figures
# ----------------------------------------------------------------------------
test data-known {fast and slow columns land in their own mode} -body {
    set runs [ripple::read_data [case ripple_data_known.dat]]
    list [lsort -integer [dict keys [dict get $runs fast]]] [dict get $runs fast 250] [dict get $runs slow 250]
} -result {{10 250 3300} {7.1955 0.9444} {7.2072 0.2651}}

test data-round-trip {written figures read back to four decimals} -body {
    set runs [ripple::read_runs [lay_out known $known_runs] tt $sweep]
    set path [file join $scratch written.dat]
    ripple::write_data $path $runs {{Runs: a test}}
    set back [ripple::read_data $path]
    list [dict get $back fast 1700] [dict get $back slow 10] [string match "*Generated by*" [bench::read_text $path]]
} -result {{34.1552 0.1935} {0.1128 0.2894} 1}

test data-missing {a missing file fails} -body {
    ripple::read_data [case ripple_data_none.dat]
} -returnCodes error -match glob -result {cannot read *}

test data-garbled {a value that is not a number fails} -body {
    ripple::read_data [case ripple_data_garbled.dat]
} -returnCodes error -match glob -result {*line 8: '7,2072' is not a figure}

test data-short {a row without every column fails} -body {
    ripple::read_data [case ripple_data_short.dat]
} -returnCodes error -match glob -result {*line 8 has 4 fields*}

test data-header {columns in another order fail} -body {
    ripple::read_data [case ripple_data_header.dat]
} -returnCodes error -match glob -result {*line 6 names the columns*}

test main-usage {a plot without its picture fails} -body {
    ripple::main [list plot [file join $scratch known spec] [case ripple_data_known.dat]]
} -returnCodes error -match glob -result {usage:*}

file delete -force $scratch
cleanupTests
