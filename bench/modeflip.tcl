# ============================================================================
# modeflip.tcl  Mode pin flipped between the samples of one row
# ============================================================================
source [file join [file dirname [info script]] decks.tcl]

# Row 0 starts at 21.0 us, after the pin synchronisers and the wake, so its
# samples are taken at 23.0 and 25.8 us and the pin falls at 24.0 us, between
# them. The mode bit is read in row 1 too, to show that the flip reached the
# sequencer.
set common [list \
    ".include frame_tb.inc" ".include frame_tb.inc\n.param fast=1" \
    "\nsave v(out)" "\nsave v(seq_row_fast) v(out)" \
    "\nrun\n" "\nrun\nmeas tran row1_fast_v find v(seq_row_fast) at=50u\n"]
copy_deck frame.spice modeflip_steady.spice $common
copy_deck frame.spice modeflip_flipped.spice [concat $common [list \
    "vfast fastsrc 0 {fast*vdd}" "vfast fastsrc 0 pwl(0 {vdd} 24.0u {vdd} 24.005u 0)"]]

set steady  [run_deck modeflip_steady.spice {out_16ff row1_fast_v}]
set flipped [run_deck modeflip_flipped.spice {out_16ff row1_fast_v}]
foreach {label values} [list steady $steady flipped $flipped] {
    puts "${label}_v = [dict get $values out_16ff]"
    puts "${label}_row1_fast_v = [dict get $values row1_fast_v]"
}
puts [format "modeflip_error_mv = %.4f" \
    [expr {abs([dict get $flipped out_16ff] - [dict get $steady out_16ff]) * 1000}]]
