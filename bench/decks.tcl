# ============================================================================
# decks.tcl  Run-time copies of the sequencer decks, run by hand
# ============================================================================
set root   [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build sim]
file mkdir $folder

source [file join $root bench common.tcl]
namespace import ::bench::*

# The decks carry no models, which the sign-off tool supplies, so a top deck
# copied here gets the kit's typical corner after its title line.
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set kit $::env(PDK_ROOT)/sky130A
} else {
    set kit /opt/pdk/sky130A
}
set models [file join $kit libs.tech combined sky130.lib.spice]
if {![file readable $models]} {
    error "cannot read the kit's models at $models"
}

# Copy a deck of bench/ into the run folder, with extra text mapped in.
# ngspice lowers the case of the co-simulation path, so the copies name the
# compiled sequencer relative to the run folder.
proc copy_deck {name target {changes {}}} {
    global root folder models
    set text [read_text [file join $root bench $name]]
    set text [string map [list {$ROOT/build/rtl/} {../rtl/} {$ROOT/bench/} "$root/bench/" ".include ../cir/" ".include $root/cir/" \
        ".include references.inc" ".include $root/bench/references.inc"] $text]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "$name: no text '$from' to change"
        }
    }
    set text [string map $changes $text]
    if {[file extension $target] eq ".spice"} {
        set title [string range $text 0 [string first "\n" $text]]
        set text "$title.lib $models tt\n[string range $text [string length $title] end]"
    }
    write_text [file join $folder $target] $text
}

# Run one deck of the run folder and return the values it printed
proc run_deck {deck names} {
    global folder
    write_text [file join $folder .spiceinit] "set num_threads=1\n"
    cd $folder
    if {[catch {exec -ignorestderr ngspice -b $deck 2>@1} log]} {
        error "$deck: ngspice failed\n$log"
    }
    write_text [file rootname $deck].log $log
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "$deck: $name was not printed, see [file rootname $deck].log"
        }
        dict set values $name $value
    }
    return $values
}

foreach include {sequencer.inc array.inc frame_tb.inc} {
    copy_deck $include $include
}
