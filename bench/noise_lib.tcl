# ============================================================================
# noise_lib.tcl  Noise measurement procedures for the column bench
# ============================================================================
namespace eval ::noise {
    variable boltzmann 1.380649e-23
    variable kelvin    273.15
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------
# nan and inf pass Tcl's own double test, so letters other than an exponent
# are refused here.
proc ::noise::finite {value} {
    expr {[string is double -strict $value] && ![string match {*[a-df-zA-DF-Z]*} $value]
          && abs($value) < 1e300}
}

proc ::noise::require_finite {values what} {
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "$what: point $index is '$value', not a finite number"
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# ngspice ASCII raw files
# ----------------------------------------------------------------------------
# Reads the first plot of a file written with filetype=ascii. A nan stays in
# its vector, so that the term can be named instead of failing the parse.
proc ::noise::read_raw {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set marker [string first "\nValues:" $text]
    if {$marker < 0} {
        error "$path: no Values section"
    }
    set header [split [string range $text 0 $marker] "\n"]
    set body   [string range $text [expr {$marker + 8}] end]

    # header
    set flags ""
    set plot ""
    set count -1
    set points -1
    set names {}
    set types {}
    set listing 0
    foreach line $header {
        if {$listing} {
            if {[string trim $line] eq ""} {
                continue
            }
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 3 || [lindex $words 0] != [llength $names]} {
                error "$path: bad variable line '[string trim $line]'"
            }
            lappend names [lindex $words 1]
            lappend types [lindex $words 2]
            continue
        }
        if {[regexp {^Plotname:\s*(.*)$} $line -> plot]} {
            set plot [string trim $plot]
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            set flags [string trim $flags]
        } elseif {[regexp {^No\. Variables:\s*(\S+)} $line -> count]} {
        } elseif {[regexp {^No\. Points:\s*(\S+)} $line -> points]} {
        } elseif {[regexp {^Variables:} $line]} {
            set listing 1
        }
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "$path: no variable count"
    }
    if {![string is integer -strict $points] || $points < 1} {
        error "$path: no point count"
    }
    if {[llength $names] != $count} {
        error "$path: $count variables announced, [llength $names] listed"
    }
    if {[llength [lsort -unique $names]] != $count} {
        error "$path: a variable name is listed twice"
    }
    set complex [expr {[lsearch -exact [split $flags] complex] >= 0}]

    # values, one index and then one token for each variable at every point
    set tokens [lsearch -all -inline -not -exact [split [string map {"\t" " " "\r" " "} $body] " \n"] {}]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] < $expected} {
        set whole [expr {[llength $tokens] / ($count + 1)}]
        error "$path: truncated, $whole of $points points"
    }
    if {[llength $tokens] > $expected} {
        error "$path: data after the last of $points points"
    }
    for {set column 0} {$column < $count} {incr column} {
        set columns($column) {}
    }
    set position 0
    for {set point 0} {$point < $points} {incr point} {
        set index [lindex $tokens $position]
        if {$index ne $point} {
            error "$path: point $point is numbered '$index'"
        }
        incr position
        for {set column 0} {$column < $count} {incr column} {
            set token [lindex $tokens $position]
            incr position
            if {$complex} {
                set parts [split $token ,]
                if {[llength $parts] != 2} {
                    error "$path: '$token' at point $point is not a complex number"
                }
                set token [list [value_of [lindex $parts 0] $path $point] [value_of [lindex $parts 1] $path $point]]
            } elseif {![string is double -strict $token]} {
                value_of $token $path $point
            }
            lappend columns($column) $token
        }
    }

    set vectors {}
    set column 0
    foreach name $names type $types {
        dict set vectors $name [dict create type $type values $columns($column)]
        incr column
    }
    return [dict create path $path plot $plot complex $complex points $points names $names vectors $vectors]
}

# Tcl reads nan and inf as doubles, and arithmetic on nan raises an error, so
# they are kept as they are and caught where a value is used.
proc ::noise::value_of {token path point} {
    if {[string is double -strict $token]} {
        return $token
    }
    error "$path: '$token' at point $point is not a number"
}

proc ::noise::vector {raw name} {
    set vectors [dict get $raw vectors]
    if {![dict exists $vectors $name]} {
        error "[dict get $raw path]: no vector $name"
    }
    return [dict get $vectors $name values]
}

# A raw file whose plot name must match the pattern
proc ::noise::read_plot {path pattern} {
    set raw [noise::read_raw $path]
    if {![string match $pattern [dict get $raw plot]]} {
        error "$path holds the plot '[dict get $raw plot]'"
    }
    return $raw
}

# The one point of a vector, as of an operating point or a single frequency
proc ::noise::point {raw name} {
    set values [noise::vector $raw $name]
    if {[llength $values] != 1} {
        error "[dict get $raw path]: $name has [llength $values] points, one expected"
    }
    return [lindex $values 0]
}

proc ::noise::scale {raw} {
    return [vector $raw [lindex [dict get $raw names] 0]]
}

# ----------------------------------------------------------------------------
# Noise sources
# ----------------------------------------------------------------------------
# Every output spectrum except the total, keyed by source name and converted
# to V^2/Hz. ngspice writes V/sqrt(Hz) unless sqrnoise is set, and a squared
# value can no longer show a negative density.
proc ::noise::sources {raw} {
    set found {}
    dict for {name vector} [dict get $raw vectors] {
        if {$name eq "onoise_spectrum" || ![regexp {^onoise[._](.+)$} $name -> source]} {
            continue
        }
        set values [dict get $vector values]
        switch -- [dict get $vector type] {
            voltage^2-density {}
            voltage-density {
                set squared {}
                foreach value $values {
                    lappend squared [expr {[finite $value] ? double($value) * $value : "nan"}]
                }
                set values $squared
            }
            default {
                error "[dict get $raw path]: $name is of type [dict get $vector type]"
            }
        }
        dict set found $source $values
    }
    if {[dict size $found] == 0} {
        error "[dict get $raw path]: no device spectra (was the noise analysis run with a summary count?)"
    }
    return $found
}

# A name is a part of a device when it extends another name by one word, as
# the MOSFET parts (.id, .1overf) and the resistor parts (_thermal) do.
proc ::noise::devices {names} {
    set known {}
    foreach name $names {
        dict set known $name {}
    }
    set result {}
    foreach name $names {
        if {[regexp {^(.+)[._]([A-Za-z0-9]+)$} $name -> base part] && [dict exists $known $base]} {
            continue
        }
        dict set result $name {}
    }
    foreach name $names {
        if {[regexp {^(.+)[._]([A-Za-z0-9]+)$} $name -> base part] && [dict exists $result $base]} {
            dict lappend result $base $name
        }
    }
    return $result
}

# Instance path of a noise source, m.xcol.xbuf.xm1.msky130_fd_pr__nfet_01v8
# becoming xcol.xbuf.xm1.msky130_fd_pr__nfet_01v8. Top-level elements have no
# type prefix.
proc ::noise::instance {source} {
    if {[regexp {^[a-z]\.(.+)$} $source -> path]} {
        return $path
    }
    return $source
}

# First rule whose glob matches the instance path.
proc ::noise::group {path rules default} {
    foreach {pattern name} $rules {
        if {[string match -nocase $pattern $path]} {
            return $name
        }
    }
    return $default
}

# Nets of each subcircuit instance in the definition of one subcircuit, keyed
# by the lower-case instance name. A flat extracted cell keeps its schematic
# hierarchy only in its net names (xcds_x), so its devices are grouped by
# them. A missing definition is an error.
proc ::noise::subckt_nets {text name} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set found 0
    set nets [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![llength $words]} {
            continue
        }
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $name]}]
            incr found $inside
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} {
            continue
        }
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend plain $word
        }
        if {[llength $plain] < 2} {
            error "instance [lindex $words 0] of $name has no nets"
        }
        dict set nets [lindex $words 0] [lrange $plain 0 end-1]
    }
    if {$found != 1} {
        error "the netlist defines subcircuit $name $found times"
    }
    return $nets
}

# First rule whose net prefix matches one of the nets, in the rules' order.
proc ::noise::net_group {nets rules default} {
    foreach {prefix name} $rules {
        foreach net $nets {
            if {[string match -nocase $prefix* $net]} {
                return $name
            }
        }
    }
    return $default
}

# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------
# The density is taken as linear in frequency between points.
proc ::noise::check_grid {frequencies} {
    if {[llength $frequencies] < 2} {
        error "frequency grid: fewer than two points"
    }
    require_finite $frequencies "frequency grid"
    set previous ""
    foreach frequency $frequencies {
        if {$previous ne "" && $frequency <= $previous} {
            error "frequency grid: frequencies do not rise at $frequency Hz"
        }
        set previous $frequency
    }
}

proc ::noise::integrate {frequencies densities {what density}} {
    return [weighted [weights $frequencies] $densities $what]
}

proc ::noise::integrate_cds {frequencies densities interval {what density}} {
    return [weighted [weights $frequencies $interval] $densities $what]
}

# An integral as the dot product of the densities with per-point weights, so
# that one grid serves every source.
proc ::noise::weighted {weights densities what} {
    if {[llength $weights] != [llength $densities]} {
        error "$what: [llength $densities] values against [llength $weights] frequencies"
    }
    set total 0.0
    if {[catch {
        foreach weight $weights density $densities {
            set total [expr {$total + $weight * $density}]
        }
    }] || ![finite $total]} {
        require_finite $densities $what
        error "$what: integral is not finite"
    }
    return $total
}

# x - sin(x) and x^2/2 - x sin(x) - cos(x) + 1, by series where the closed
# forms cancel.
proc ::noise::odd_residue {x} {
    if {$x < 0.1} {
        set square [expr {$x * $x}]
        return [expr {$x * $square * (1.0/6 - $square * (1.0/120 - $square / 5040.0))}]
    }
    return [expr {$x - sin($x)}]
}

proc ::noise::even_residue {x} {
    if {$x < 0.1} {
        set square [expr {$x * $x}]
        return [expr {$square * $square * (0.125 - $square * (1.0/144 - $square / 5760.0))}]
    }
    return [expr {0.5 * $x * $x - $x * sin($x) - cos($x) + 1.0}]
}

# Weights of the plain integral, or with an interval those of the variance of
# the difference of two samples taken that far apart, the density weighted by
# 4 sin^2(pi f interval). Each segment is integrated in closed form, so the
# weight may swing many times between points.
proc ::noise::weights {frequencies {interval ""}} {
    check_grid $frequencies
    set count [llength $frequencies]
    set weights [lrepeat $count 0.0]
    if {$interval eq ""} {
        for {set index 1} {$index < $count} {incr index} {
            set half [expr {0.5 * ([lindex $frequencies $index] - [lindex $frequencies $index-1])}]
            lset weights $index-1 [expr {[lindex $weights $index-1] + $half}]
            lset weights $index [expr {[lindex $weights $index] + $half}]
        }
        return $weights
    }

    if {![finite $interval] || $interval <= 0} {
        error "sample interval '$interval' must be positive"
    }
    set omega [expr {2.0 * acos(-1) * $interval}]
    for {set index 1} {$index < $count} {incr index} {
        set lower [lindex $frequencies $index-1]
        set upper [lindex $frequencies $index]
        set odd [expr {([odd_residue [expr {$omega * $upper}]] - [odd_residue [expr {$omega * $lower}]]) / $omega}]
        set even [expr {([even_residue [expr {$omega * $upper}]] - [even_residue [expr {$omega * $lower}]]) / ($omega * $omega)}]
        set right [expr {($even - $lower * $odd) / ($upper - $lower)}]
        lset weights $index-1 [expr {[lindex $weights $index-1] + 2.0 * ($odd - $right)}]
        lset weights $index [expr {[lindex $weights $index] + 2.0 * $right}]
    }
    return $weights
}

# Integral of every device and of each of its parts, for each named set of
# weights. Returns the device totals and every negative or unusable term,
# since the kit gives some fully-on switches a negative thermal noise.
proc ::noise::device_integrals {raw weights} {
    set sources [sources $raw]
    set integrals {}
    set problems {}
    dict for {device parts} [devices [dict keys $sources]] {
        foreach source [concat [list $device] $parts] {
            foreach {kind weight} $weights {
                if {[catch {weighted $weight [dict get $sources $source] $source} value]} {
                    lappend problems "$kind $value"
                    continue
                }
                if {$value < 0} {
                    lappend problems "$kind $source is negative ([format %.3e $value] V^2)"
                }
                if {$source eq $device} {
                    dict set integrals $device $kind $value
                }
            }
        }
    }
    return [dict create integrals $integrals problems $problems]
}

# ----------------------------------------------------------------------------
# Sampled kT/C
# ----------------------------------------------------------------------------
proc ::noise::ktc {capacitance celsius} {
    variable boltzmann
    variable kelvin
    if {![finite $capacitance] || $capacitance <= 0} {
        error "kT/C: capacitance '$capacitance' must be positive"
    }
    if {![finite $celsius] || $celsius + $kelvin <= 0} {
        error "kT/C: temperature '$celsius' C is not a temperature"
    }
    return [expr {$boltzmann * ($celsius + $kelvin) / $capacitance}]
}

# Opening the hold switch shares its charge noise between CCL and CH.
proc ::noise::hold_ktc {clamp_capacitance hold_capacitance celsius} {
    if {![finite $clamp_capacitance] || $clamp_capacitance <= 0} {
        error "hold kT/C: clamp capacitance '$clamp_capacitance' must be positive"
    }
    set variance [ktc $hold_capacitance $celsius]
    return [expr {$variance * $clamp_capacitance / ($clamp_capacitance + $hold_capacitance)}]
}

# Capacitance from a 1 A AC current into a node: Im(1/v) / (2 pi f).
proc ::noise::capacitance {frequency voltage} {
    lassign $voltage real imaginary
    foreach value [list $frequency $real $imaginary] {
        if {![finite $value]} {
            error "capacitance: '$value' is not a finite number"
        }
    }
    set magnitude [expr {double($real) * $real + double($imaginary) * $imaginary}]
    if {$magnitude == 0 || $frequency <= 0} {
        error "capacitance: no response at $frequency Hz"
    }
    set result [expr {-$imaginary / $magnitude / (2.0 * acos(-1) * $frequency)}]
    if {$result <= 0} {
        error "capacitance: node admittance at $frequency Hz is not capacitive ($result F)"
    }
    return $result
}

# Complex ratio a / b, as a magnitude.
proc ::noise::ratio {numerator denominator} {
    lassign $numerator ar ai
    lassign $denominator br bi
    foreach value [list $ar $ai $br $bi] {
        if {![finite $value]} {
            error "ratio: '$value' is not a finite number"
        }
    }
    set magnitude [expr {double($br) * $br + double($bi) * $bi}]
    if {$magnitude == 0} {
        error "ratio: zero denominator"
    }
    return [expr {sqrt((double($ar) * $ar + double($ai) * $ai) / $magnitude)}]
}

# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------
# Every term named with its problem: a negative value or one that is not a
# number. An empty list means all terms are usable.
proc ::noise::bad_terms {terms} {
    set bad {}
    dict for {name value} $terms {
        if {![finite $value]} {
            lappend bad "$name is $value"
        } elseif {$value < 0} {
            lappend bad "$name is negative ($value)"
        }
    }
    return $bad
}

proc ::noise::check_terms {terms} {
    set bad [bad_terms $terms]
    if {[llength $bad]} {
        error "unusable noise terms: [join $bad {; }]"
    }
}

proc ::noise::largest {terms} {
    if {[dict size $terms] == 0} {
        error "largest: no terms"
    }
    check_terms $terms
    set best ""
    dict for {name value} $terms {
        if {$best eq "" || $value > $top} {
            set best $name
            set top $value
        }
    }
    return $best
}

proc ::noise::rss {values} {
    set sum 0.0
    foreach value $values {
        if {![finite $value] || $value < 0} {
            error "rss: '$value' is not a non-negative number"
        }
        set sum [expr {$sum + double($value) * $value}]
    }
    return [expr {sqrt($sum)}]
}

# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------
# Lines that void a run. ngspice goes on after a failed operating point, so
# the stepping and transient fallback messages count as failures too.
proc ::noise::log_faults {text} {
    set patterns {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {error:}
        {simulation\(s\) aborted}
        {Too many iterations}
        {Timestep too small}
        {source stepping failed}
        {Transient op}
        {no such vector}
        {is not available}
        {Unable to open}
        {singular matrix}
    }
    set faults {}
    foreach line [split $text "\n"] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend faults [string trim $line]
                break
            }
        }
    }
    return $faults
}
