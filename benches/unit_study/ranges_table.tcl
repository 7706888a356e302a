# ranges_table.tcl - table of the range margins written by ranges.tcl (outside CI)
# usage: tclsh ranges_table.tcl TAG "CORNERS" "UNITS" [OLDTAG]
#   One row per unit and corner: mean - 3 sigma (mV) of the top reach, the H-N and N-L overlaps,
#   the bottom reach and the two overlaps past the lower range's first four codes (with OLDTAG,
#   that run's figure first, then this one's); then where the taps fall: copies freezing in H,
#   N, L, and the least R4 - tap over the copies, R the range each copy freezes in (a negative
#   value: that copy freezes within its range's first four codes, where the steps are largest).
set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv tag corners units oldtag
set names {top hn nl bot hn4 nl4}

# figures of every copy in a run's file: dict name -> list, and the thresholds per copy
proc load {f} {
    set fh [open $f]; set lines [split [string trim [read $fh]] \n]; close $fh
    set r [dict create thr {}]
    foreach n $::names { dict set r $n {} }
    foreach l [lrange $lines 1 end] {
        if {[llength $l] < 17} { continue }
        foreach n $::names x [lrange $l 1 6] { dict lappend r $n $x }
        dict lappend r thr [lrange $l 8 end]
    }
    return $r
}

proc m3s {xs} {
    set n [llength $xs]
    if {$n < 2} { return - }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set v 0.0
    foreach x $xs { set v [expr {$v + ($x - $m) ** 2}] }
    return [format %.1f [expr {$m - 3 * sqrt($v / ($n - 1))}]]
}

puts "| unit | corner | copies | top reach | H-N overlap | N-L overlap | bottom reach | H-N past 4 | N-L past 4 | H / N / L | least R4 - tap |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach k $units {
    set tap [expr {1000 * (0.480 + 0.015 * $k)}]
    foreach c $corners {
        set f [file join $root build us ranges ${tag}_${c}_u$k.txt]
        if {![file exists $f]} { continue }
        set r [load $f]
        set old [file join $root build us ranges ${oldtag}_${c}_u$k.txt]
        set o [expr {$oldtag ne "" && [file exists $old] ? [load $old] : ""}]
        set cols {}
        foreach n $names {
            set col [m3s [dict get $r $n]]
            if {$o ne ""} { set col "[m3s [dict get $o $n]] / $col" }
            lappend cols $col
        }

        # freezing range: the first whose last code reads 1 (threshold below the tap)
        set count {H 0 N 0 L 0 none 0}
        set least 1e9
        foreach v [dict get $r thr] {
            set rg none
            foreach {nm i4 i63} {H 1 2 N 4 5 L 7 8} {
                if {[lindex $v $i63] < $tap} { set rg $nm; set r4 [lindex $v $i4]; break }
            }
            dict incr count $rg
            if {$rg ne "none"} { set least [expr {min($least, $r4 - $tap)}] }
        }
        set lst [expr {$least < 1e9 ? [format %.1f $least] : "-"}]
        puts "| $k | $c | [llength [dict get $r thr]] | [join $cols " | "] | [dict get $count H] / [dict get $count N] / [dict get $count L] | $lst |"
    }
}
