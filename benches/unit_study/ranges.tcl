# ranges.tcl - range margins of units over mismatch copies (outside CI)
# usage: tclsh ranges.tcl CORNER NCOPY UNIT...
#   CORNER is one of the _mm corner includes; each unit's parameters come from cells/tiq_bank.sp
#   (or the file in BANK). Per unit and copy: top reach H0 - tap, H-N overlap N0 - H63, N-L
#   overlap L0 - N63, bottom reach tap - L63, and the overlaps past four codes of the lower range
#   (N4 - H63, L4 - N63). Prints per unit mean, sigma and mean - 3 sigma (mV) of each, and writes
#   the copies' figures to build/us/ranges/CORNER_uK.txt.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
lassign $argv corner ncopy
set units [lrange $argv 2 end]
set bank [expr {[info exists ::env(BANK)] ? $::env(BANK) : [file join $root cells tiq_bank.sp]}]
set tag [expr {[info exists ::env(TAG)] ? $::env(TAG) : "r"}]
set outdir [file join $root build us ranges]
file mkdir $outdir

# a unit's instance parameters: its XU line and continuation lines, after the cell name
proc unit_params {k} {
    set fh [open $::bank]; set text [read $fh]; close $fh
    set params {}; set on 0
    foreach l [split $text \n] {
        if {[regexp "^XU$k\\s" $l]} { set on 1; regexp {tiq_unit\s*(.*)$} $l -> rest; append params " $rest"; continue }
        if {$on && [string match "+*" $l]} { append params " [string range $l 1 end]"; continue }
        set on 0
    }
    return [string trim $params]
}

proc stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set v 0.0
    foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    set s [expr {sqrt($v / ($n - 1))}]
    return [list $m $s [expr {$m - 3 * $s}]]
}

set codes {0 4 63 64 68 127 128 132 191}
set names {top hn nl bot hn4 nl4}
foreach k $units {
    set tap [expr {0.480 + 0.015 * $k}]
    set params [unit_params $k]
    if {$params eq ""} { puts stderr "ranges: no unit $k in $bank"; exit 1 }
    set t0 [clock seconds]
    set res [exec tclsh [file join $here run.tcl] margins $corner ${tag}_u$k $params $ncopy $tap $codes]
    set th [dict create]
    foreach l [split $res \n] {
        if {[regexp {^thr (\d+) (\d+) (\S+)} $l -> g c v]} { dict set th $g $c $v }
    }
    set rows {}
    foreach n $names { set $n {} }
    set bad 0
    for {set c 1} {$c <= $ncopy} {incr c} {
        set v {}
        foreach g $codes {
            if {![dict exists $th $g $c] || [dict get $th $g $c] < 0} { set bad 1; set v {}; break }
            dict set v $g [expr {1000 * [dict get $th $g $c]}]
        }
        if {$v eq ""} { lappend rows "$c missing"; continue }
        set t [expr {1000 * $tap}]
        set fig [list [expr {[dict get $v 0] - $t}] [expr {[dict get $v 64] - [dict get $v 63]}] \
            [expr {[dict get $v 128] - [dict get $v 127]}] [expr {$t - [dict get $v 191]}] \
            [expr {[dict get $v 68] - [dict get $v 63]}] [expr {[dict get $v 132] - [dict get $v 127]}]]
        foreach n $names x $fig { lappend $n $x }
        lappend rows "$c [join [lmap x $fig {format %.2f $x}]] | [join [lmap g $codes {format %.2f [dict get $v $g]}]]"
    }
    set fh [open [file join $outdir ${tag}_${corner}_u$k.txt] w]
    puts $fh "# copy $names | thresholds (mV) at codes $codes"
    puts $fh [join $rows \n]
    close $fh
    set line "unit $k $corner"
    foreach n $names {
        if {[llength [set $n]] < 2} { append line " $n -"; continue }
        lassign [stats [set $n]] m s m3
        append line [format " %s %.1f %.1f %.1f" $n $m $s $m3]
    }
    if {$bad} { append line " (copies without a crossing)" }
    puts "$line ([expr {[clock seconds] - $t0}] s)"
}
