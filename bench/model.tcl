#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  Model figures from block runs, model swing against transistors
# ============================================================================
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_lib.tcl]
source [file join $here common.tcl]
namespace import ::bench::*

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
set references [file join $here references.inc]
set array      [file join $here array.inc]
set rowdrv     [file join $root cir rowdrv.spice]
set testbench  [file join $here column_tb.inc]
set sources    [list model/sweep.sv model/column_model.sv rtl/readout.sv rtl/sequencer.sv rtl/rowdecoder.sv]

# Phase times of a fast row from its start, in us, as the benches use them.
# A slow row doubles them.
set start         1.0
set release_time  1.0
set clamp_time    2.0
set pulse_time    2.2
set hold_time     4.8
set read_time     19.0

set probe_frequency 1e5
set probe_bolometer 11e-15
set gate_sweep      {-0.8 1.4 0.01}
set gate_offsets    {0.1 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6 -0.7 -0.8}
set column_steps    {-0.05 -0.45}
set sweep_bolometers {6 7 8 9 10 11 12 13 14 15 16}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
set deck_head {@TITLE@
.include "@HEADER@"
.include "@NETLIST@"
.include "@REFERENCES@"
.include "@ARRAY@"
.param cs=@CS@

vsup   vdd     0 {vdd}
vfast  fastpin 0 @FASTLEVEL@
xiref  iref    0 irefsource
}

set control_head {.control
set num_threads=1
set wr_singlescale
set wr_vecnames
}

# Pixel on its loaded column, gate driven, read state: select on, reset
# open, VA high and VB low. The AC drive is only on the gate, so the currents
# of the pulse lines give CR and CS alone.
set gate_deck {
vg     bol     0 dc {vrlevel} ac 0
vva    va      0 dc {vpulse} ac 0
vvb    vb      0 dc 0 ac 0
vrst   rst     0 0
vsel   sel     0 {vdd}
vclamp clamp   0 {vdd}
vhold  hold    0 {vdd}
xpix   col bol va vb rst sel vr 0 pixel
cbol   bol va {cs}
xcol   col vpulse vdd vr columnload idle=239
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
}

# Floating gate pulled below ground by the current that its own capacitance
# still discharges when the hold opens, CV/t with V the thermal voltage.
set floor_deck {
igate  bol     0 dc @FLOORCURRENT@
vva    va      0 {vpulse}
vvb    vb      0 0
vrst   rst     0 0
vsel   sel     0 {vdd}
vclamp clamp   0 {vdd}
vhold  hold    0 {vdd}
xpix   col bol va vb rst sel vr 0 pixel
xcol   col vpulse vdd vr columnload idle=239
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
}

# Reset release through the row driver and the rest of the row
set release_deck {
.include "@ROWDRV@"
vrsts  rsts    0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASEEND@ 0)
vsels  sels    0 {vdd}
vpuls  pulses  0 0
vclamp clamp   0 {vdd}
vhold  hold    0 {vdd}
rrst   rsts    rst_in   1k
rsel   sels    sel_in   1k
rpulse pulses  pulse_in 1k
xdrv   rst_in sel_in pulse_in rst sel va vb vdd vpulse 0 rowdrv
xrow   rst sel va vb vr rowload cs={cs}
xpix   col bol va vb rst sel vr 0 pixel
cbol   bol va {cs}
xcol   col vpulse vdd vr columnload idle=239
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
}

# Core alone, column line driven. x and h float with the clamp open, so each
# is tied to VC by a 1e15 H inductor, which is open at the probe frequency.
set divider_deck {
vcol   col     0 dc @COLUMN@ ac 0
vclamp clamp   0 0
vhold  hold    0 {vdd}
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
lx     xcore.xcds.x vc 1e15
lh     xcore.h      vc 1e15
ih     0 xcore.h    dc 0 ac 1
}

# Core alone: clamp opens, the column steps, hold opens, h is read
set steps_deck {
.param step=@FIRSTSTEP@
vcol   col     0 pwl(0 @COLUMN@ @PULSE@ @COLUMN@ @PULSEEND@ {@COLUMN@ + step})
vclamps clamps 0 pwl(0 {vdd} @CLAMP@ {vdd} @CLAMPEND@ 0)
vholds holds   0 pwl(0 {vdd} @HOLD@ {vdd} @HOLDEND@ 0)
rclamp clamps  clamp 1k
rhold  holds   hold  1k
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
}

# Core alone, switches closed, so h follows VC while it is swept
set buffer_deck {
vcol   col     0 @COLUMN@
vclamp clamp   0 {vdd}
vhold  hold    0 {vdd}
xcore  col out vc iref fastpin 0 0 clamp hold vdd 0 column
xload  out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# Parameters of the bench's own reference levels
proc reference_level {name} {
    global references
    if {![regexp -line "^\\.param.*\\m$name=(\[0-9.eE+-\]+)" [read_text $references] -> value]} {
        error "$references sets no $name"
    }
    return $value
}

proc time_of {us mode} {
    global start
    return [format %.6g [expr {($start + $us * ($mode eq "fast" ? 1 : 2)) * 1e-6}]]
}

# Write a deck, run it and fail on any ngspice error or missing table
proc simulate {name body control map tables} {
    global deck_head control_head folder
    set text "[string map $map $deck_head][string map $map $body]\n$control_head$control\n.endc\n.end\n"
    set deck [file join $folder $name.spice]
    set log  [file join $folder $name.log]
    write_text $deck $text
    foreach table $tables {
        file delete -- [file join $folder $table]
    }
    set failed [catch {exec ngspice -b $deck >& $log} message]
    set output [read_text $log]
    foreach pattern {{^Error} {^ERROR} {[Ee]rror:} {singular matrix} {[Tt]imestep too small} {doAnalyses} {[Aa]borted} {[Nn]o such vector}} {
        if {[regexp -line -- $pattern $output line]} {
            error "$name: ngspice: [string trim $line] (see $log)"
        }
    }
    if {$failed} {
        error "$name: ngspice failed: $message (see $log)"
    }
    set result {}
    foreach table $tables {
        lappend result [model::read_table [file join $folder $table]]
    }
    return $result
}

proc print_figure {name value format} {
    puts [format "%s = $format" $name $value]
}

# ----------------------------------------------------------------------------
# Block runs of one mode
# ----------------------------------------------------------------------------
proc block_figures {mode} {
    global header netlist references array rowdrv vdd celsius
    global gate_deck floor_deck release_deck divider_deck steps_deck buffer_deck
    global probe_frequency probe_bolometer gate_sweep gate_offsets column_steps
    global release_time clamp_time pulse_time hold_time read_time

    set fastlevel [expr {$mode eq "fast" ? $vdd : 0}]
    set vr_level  [reference_level vrlevel]
    set common [list @HEADER@ $header @NETLIST@ $netlist @REFERENCES@ $references \
                    @ARRAY@ $array @FASTLEVEL@ $fastlevel @ROWDRV@ $rowdrv @CS@ $probe_bolometer]

    # gate and follower
    set control "op\nwrdata levels_$mode.txt v(vr) v(vc) v(vpulse)\n"
    append control "dc vg [join $gate_sweep { }]\nwrdata follower_$mode.txt v(col)\n"
    set tables [list levels_$mode.txt follower_$mode.txt]
    set index 0
    foreach offset $gate_offsets {
        incr index
        append control "alter vg dc=[expr {$vr_level + $offset}]\n"
        foreach {drive name} {vg total vvb reference vva bolometer} {
            append control "alter @$drive\[acmag\]=1\nac lin 1 $probe_frequency $probe_frequency\n"
            append control "let $name = imag(vg#branch)\nwrdata gate_${mode}_${name}_$index.txt $name\n"
            append control "alter @$drive\[acmag\]=0\n"
            lappend tables gate_${mode}_${name}_$index.txt
        }
    }
    set results [simulate gate_$mode $gate_deck $control \
                     [concat $common [list @TITLE@ "Model block run: gate and follower, $mode"]] $tables]
    set levels [lindex $results 0]
    set vr     [model::single $levels v(vr)]
    set vc     [model::single $levels v(vc)]
    set vpulse [model::single $levels v(vpulse)]
    set follower [lindex $results 1]
    set gates    [model::column $follower v-sweep]
    set columns  [model::column $follower v(col)]

    # capacitance against gate level, CS known from its own current
    # Each pulse line is driven in turn with the gate held, so its current
    # is its own coupling to the gate. Any parasitic coupling of VA is taken
    # from the reference, so that CR - CS and the total stay exact.
    set gate_levels {}
    set parasitics  {}
    set references_ {}
    foreach offset $gate_offsets {total reference bolometer} [lmap table [lrange $results 2 end] {
        model::capacitance [model::single $table [lindex [dict get $table names] 1]] $probe_frequency
    }] {
        set cr_net [expr {$reference - ($bolometer - $probe_bolometer)}]
        lappend gate_levels [expr {$vr_level + $offset}]
        lappend parasitics  [expr {$total - $probe_bolometer - $cr_net}]
        lappend references_ $cr_net
    }
    set gate_levels [lreverse $gate_levels]
    set parasitics  [lreverse $parasitics]
    set cr [expr {[tcl::mathop::+ {*}$references_] / [llength $references_]}]

    # release step at 11 fF, read when the clamp opens
    set release [time_of $release_time $mode]
    set clamp   [time_of $clamp_time $mode]
    set control "tran 5n [expr {$clamp + 20e-9}]\nwrdata release_$mode.txt v(bol)\n"
    set table [lindex [simulate release_$mode $release_deck $control \
        [concat $common [list @TITLE@ "Model block run: reset release, $mode" \
            @RELEASE@ $release @RELEASEEND@ [expr {$release + 5e-9}]]] [list release_$mode.txt]] 0]
    set times [model::column $table time]
    set gate  [model::column $table v(bol)]
    set before [model::at $times $gate [expr {$release - 10e-9}] "gate before release"]
    set after  [model::at $times $gate $clamp "gate at clamp opening"]

    # gate capacitance over the 6 fF step, found in a few passes
    set cg [model::at $gate_levels $parasitics $vr "gate parasitics"]
    for {set pass 0} {$pass < 4} {incr pass} {
        set total [expr {$probe_bolometer + $cr + $cg}]
        set release_charge [expr {($before - $after) * $total}]
        set gate0 [expr {$vr - $release_charge / (6e-15 + $cr + $cg)}]
        set gate1 [expr {$gate0 - $vpulse * ($cr - 6e-15) / (6e-15 + $cr + $cg)}]
        set cg [model::mean_between $gate_levels $parasitics $gate1 $gate0 "gate parasitics"]
    }

    # gate floor
    set thermal [expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}]
    set interval [expr {([time_of $hold_time $mode] - [time_of $pulse_time $mode])}]
    set current [expr {($cr + $cg) * $thermal / $interval}]
    set table [lindex [simulate floor_$mode $floor_deck "op\nwrdata floor_$mode.txt v(bol)\n" \
        [concat $common [list @TITLE@ "Model block run: gate floor, $mode" \
            @FLOORCURRENT@ [format %.4g $current]]] [list floor_$mode.txt]] 0]
    set gate_floor [model::single $table v(bol)]

    # clamp and hold capacitors
    set column0 [model::at $gates $columns $gate0 "follower"]
    set control "ac lin 1 $probe_frequency $probe_frequency\nlet node = mag(v(xcore.h))\nwrdata node_$mode.txt node\n"
    append control "alter @ih\[acmag\]=0\nalter @vcol\[acmag\]=1\nac lin 1 $probe_frequency $probe_frequency\n"
    append control "let shared = mag(v(xcore.h))/mag(v(col))\nwrdata shared_$mode.txt shared\n"
    append control "alter @vcol\[acmag\]=0\nalter @ih\[acmag\]=1\nalter vhold dc=0\nac lin 1 $probe_frequency $probe_frequency\n"
    append control "let held = mag(v(xcore.h))\nwrdata held_$mode.txt held\n"
    lassign [simulate divider_$mode $divider_deck $control \
        [concat $common [list @TITLE@ "Model block run: clamp and hold capacitors, $mode" \
            @COLUMN@ [format %.5f $column0]]] [list node_$mode.txt shared_$mode.txt held_$mode.txt]] \
        node_table shared_table held_table
    set node    [model::capacitance_driven [model::single $node_table node] $probe_frequency]
    set shared  [model::single $shared_table shared]
    set ch      [model::capacitance_driven [model::single $held_table held] $probe_frequency]
    if {$shared <= 0 || $shared >= 1} {
        error "divider CCL/(CCL + CH + Cx) is $shared"
    }
    set ccl [expr {$shared * $node}]
    set cx  [expr {$node - $ccl - $ch}]

    # clamp and hold steps at two column steps
    set times_map [list @CLAMP@ $clamp @CLAMPEND@ [expr {$clamp + 5e-9}] \
        @PULSE@ [time_of $pulse_time $mode] @PULSEEND@ [expr {[time_of $pulse_time $mode] + 50e-9}] \
        @HOLD@ [time_of $hold_time $mode] @HOLDEND@ [expr {[time_of $hold_time $mode] + 5e-9}]]
    set read [expr {[time_of $read_time $mode] - 20e-9}]
    set control ""
    set tables {}
    foreach step $column_steps {
        append control "alterparam step=$step\nreset\ntran 5n [expr {$read + 20e-9}]\n"
        append control "wrdata steps_${mode}_[llength $tables].txt v(xcore.h) v(col)\n"
        lappend tables steps_${mode}_[llength $tables].txt
    }
    set results [simulate steps_$mode $steps_deck $control \
        [concat $common $times_map [list @TITLE@ "Model block run: clamp and hold steps, $mode" \
            @COLUMN@ [format %.5f $column0] @FIRSTSTEP@ [lindex $column_steps 0]]] $tables]
    set clamp_steps {}
    set held_levels {}
    set hold_steps  {}
    set sampled_columns {}
    foreach table $results {
        set times [model::column $table time]
        set h     [model::column $table v(xcore.h)]
        set col   [model::column $table v(col)]
        set hold  [time_of $hold_time $mode]
        set pulse [time_of $pulse_time $mode]
        set h_clamped [model::at $times $h [expr {$clamp - 10e-9}] "h"]
        set h_opened  [model::at $times $h [expr {$pulse - 10e-9}] "h"]
        set h_shared  [model::at $times $h [expr {$hold - 10e-9}] "h"]
        set h_read    [model::at $times $h $read "h"]
        lappend clamp_steps [expr {$h_opened - $h_clamped}]
        lappend held_levels $h_shared
        lappend hold_steps  [expr {$h_read - $h_shared}]
        lappend sampled_columns [list [model::at $times $col [expr {$pulse - 10e-9}] "column"] \
                                     [model::at $times $col [expr {$hold - 10e-9}] "column"] $h_opened $h_shared]
    }
    set clamp_step [expr {[tcl::mathop::+ {*}$clamp_steps] / [llength $clamp_steps]}]
    set hold_slope [expr {([lindex $hold_steps 1] - [lindex $hold_steps 0]) / ([lindex $held_levels 1] - [lindex $held_levels 0])}]
    set hold_step  [expr {[lindex $hold_steps 0] - $hold_slope * ([lindex $held_levels 0] - $vc)}]
    lassign [lindex $sampled_columns end] col_before col_after h_before h_after
    set divider_transient [expr {($h_after - $h_before) / ($col_after - $col_before)}]

    # buffer
    set table [lindex [simulate buffer_$mode $buffer_deck "dc vvc 0 $vdd 0.01\nwrdata buffer_$mode.txt v(xcore.h) v(out)\n" \
        [concat $common [list @TITLE@ "Model block run: buffer transfer, $mode" \
            @COLUMN@ [format %.5f $column0]]] [list buffer_$mode.txt]] 0]
    set inputs  [model::column $table v(xcore.h)]
    set outputs [model::column $table v(out)]
    set buffer_gain   [model::slope $inputs $outputs [expr {$vc - 0.5}] $vc "buffer"]
    set buffer_offset [expr {[model::at $inputs $outputs $vc "buffer"] - $vc}]
    set out_low  [tcl::mathfunc::min {*}$outputs]
    set out_high [tcl::mathfunc::max {*}$outputs]

    set figures [dict create vpulse $vpulse vr $vr vc $vc cr $cr cg $cg \
        release_charge $release_charge gate_floor $gate_floor ccl $ccl ch $ch cx $cx \
        clamp_step $clamp_step hold_step $hold_step hold_slope $hold_slope \
        buffer_gain $buffer_gain buffer_offset $buffer_offset out_low $out_low out_high $out_high]
    set extra [dict create follower_gain [model::slope $gates $columns [expr {$gate0 - 0.5}] $gate0 "follower"] \
        follower_shift [expr {$column0 - $gate0}] divider $shared divider_transient $divider_transient \
        gates $gates columns $columns]
    return [list $figures $extra]
}

proc write_figures {path figures extra corner mode} {
    set text "# Model figures at $corner, $mode row, written by bench/model.tcl from its block runs\n"
    dict for {name value} $figures {
        append text [format "%-16s %.6e\n" $name $value]
    }
    foreach gate [dict get $extra gates] column [dict get $extra columns] {
        append text [format "follower %.4f %.6f\n" $gate $column]
    }
    write_text $path $text
}

# ----------------------------------------------------------------------------
# Model and transistor swings
# ----------------------------------------------------------------------------
proc model_swing {figures mode} {
    global folder root sources sweep_bolometers
    set vvp [file join $folder sweep.vvp]
    if {![file exists $vvp]} {
        set paths {}
        foreach source $sources {
            lappend paths [file join $root $source]
        }
        if {[catch {exec iverilog -g2012 -Wall -s sweep -o $vvp {*}$paths 2>@1} message]} {
            error "iverilog: $message"
        }
    }
    set bolometers [file join $folder bolometers.txt]
    set text ""
    foreach value $sweep_bolometers {
        append text "${value}e-15\n"
    }
    write_text $bolometers $text
    set arguments [list +figures=$figures +bolometers=$bolometers]
    if {$mode eq "slow"} {
        lappend arguments +slow
    }
    if {[catch {exec vvp -n $vvp {*}$arguments 2>@1} output]} {
        error "model sweep failed: $output"
    }
    write_text [file join $folder sweep_$mode.log] $output
    set outputs [model::sweep_outputs $output [llength $sweep_bolometers]]
    foreach key {16e-15 6e-15} {
        if {![dict exists $outputs [format %.4g $key]]} {
            error "model sweep has no row at $key F"
        }
    }
    return [expr {[dict get $outputs 1.6e-14] - [dict get $outputs 6e-15]}]
}

# The transistor column: the swing bench's testbench with the netlist's cells
proc transistor_swing {mode} {
    global testbench header netlist references array rowdrv folder
    set text [read_text $testbench]
    set changes [list \
        ".include ../cir/pixel.spice\n"  "" \
        ".include ../cir/column.spice\n" "" \
        ".include ../cir/rowdrv.spice"   ".include \"$rowdrv\"" \
        ".include array.inc"             ".include \"$array\"" \
        ".include references.inc"        ".include \"$references\"" \
        ".param vdd=1.8 vpulse=1.2 fast=1" ".param fast=[expr {$mode eq {fast} ? 1 : 0}]"]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "[file tail $testbench]: no text '$from' to change"
        }
    }
    set text [string map $changes $text]
    set deck "Model reference: transistor column at 16 and 6 fF, $mode\n"
    append deck ".include \"$header\"\n.include \"$netlist\"\n$text\n"
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave v(out) v(tread)\n"
    append deck "run\nwrdata column_${mode}_16.txt v(out) v(tread)\nalterparam cs=6f\nreset\nrun\n"
    append deck "wrdata column_${mode}_6.txt v(out) v(tread)\n.endc\n.end\n"
    set path [file join $folder column_$mode.spice]
    set log  [file join $folder column_$mode.log]
    write_text $path $deck
    foreach name [list column_${mode}_16.txt column_${mode}_6.txt] {
        file delete -- [file join $folder $name]
    }
    set failed [catch {exec ngspice -b $path >& $log} message]
    set output [read_text $log]
    if {$failed || [regexp -line {^Error|[Ee]rror:|singular matrix|[Tt]imestep too small} $output line]} {
        error "column_$mode: ngspice failed: [expr {$failed ? $message : $line}] (see $log)"
    }
    set levels {}
    foreach cs {16 6} {
        set table [model::read_table [file join $folder column_${mode}_$cs.txt]]
        set times [model::column $table time]
        set read  [lindex [model::column $table v(tread)] 0]
        lappend levels [model::at $times [model::column $table v(out)] $read "output"]
    }
    return [expr {[lindex $levels 0] - [lindex $levels 1]}]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
proc main {} {
    global header netlist folder vdd celsius root
    set corner  [setting SIGNOFF_CORNER]
    set vdd     [number_setting SIGNOFF_VDD]
    set celsius [number_setting SIGNOFF_TEMP]
    number_setting SIGNOFF_VPULSE
    set folder  [file normalize [setting SIGNOFF_DIR]]
    set header  [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set ::env(OMP_NUM_THREADS) 1
    cd $folder

    puts "# Block runs and the transistor column use the cells of $netlist"
    set errors {}
    foreach mode {fast slow} {
        lassign [block_figures $mode] figures extra
        set path [file join $folder figures_$mode.txt]
        write_figures $path $figures $extra $corner $mode
        set model      [model_swing $path $mode]
        set transistor [transistor_swing $mode]
        set error      [model::swing_error $model $transistor]
        lappend errors $error

        print_figure cr_ff_$mode               [expr {[dict get $figures cr] * 1e15}] %.3f
        print_figure cg_ff_$mode               [expr {[dict get $figures cg] * 1e15}] %.3f
        print_figure release_fc_$mode          [expr {[dict get $figures release_charge] * 1e15}] %.4f
        print_figure gate_floor_v_$mode        [dict get $figures gate_floor] %.4f
        print_figure follower_gain_$mode       [dict get $extra follower_gain] %.4f
        print_figure follower_shift_v_$mode    [dict get $extra follower_shift] %.4f
        print_figure ccl_pf_$mode              [expr {[dict get $figures ccl] * 1e12}] %.4f
        print_figure ch_pf_$mode               [expr {[dict get $figures ch] * 1e12}] %.4f
        print_figure cx_pf_$mode               [expr {[dict get $figures cx] * 1e12}] %.4f
        print_figure divider_$mode             [dict get $extra divider] %.4f
        print_figure divider_transient_$mode   [dict get $extra divider_transient] %.4f
        print_figure clamp_step_mv_$mode       [expr {[dict get $figures clamp_step] * 1e3}] %.3f
        print_figure hold_step_mv_$mode        [expr {[dict get $figures hold_step] * 1e3}] %.3f
        print_figure hold_slope_$mode          [dict get $figures hold_slope] %.5f
        print_figure buffer_gain_$mode         [dict get $figures buffer_gain] %.5f
        print_figure buffer_offset_mv_$mode    [expr {[dict get $figures buffer_offset] * 1e3}] %.3f
        print_figure out_low_v_$mode           [dict get $figures out_low] %.4f
        print_figure out_high_v_$mode          [dict get $figures out_high] %.4f
        print_figure model_swing_mv_$mode      [expr {$model * 1e3}] %.2f
        print_figure transistor_swing_mv_$mode [expr {$transistor * 1e3}] %.2f
        print_figure swing_error_pct_$mode     $error %.3f
    }
    print_figure swing_error_pct [model::worst $errors] %.3f
    print_cpu [cpu_seconds [pid]]
}

if {[catch {main} message]} {
    puts stderr "model bench failed: $message"
    exit 1
}
