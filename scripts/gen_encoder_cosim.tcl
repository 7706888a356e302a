# gen_encoder_cosim.tcl - the encoder's logic-simulation view for the slow 250 MS/s ramps.
#
#   tclsh scripts/gen_encoder_cosim.tcl SPICE_OUT VERILOG_OUT
#
# Reads cells/encoder.sp and writes two files:
#   SPICE_OUT    subckt encoder_cosim, with the encoder's ports: its 15 registers and their wire
#                loads as in cells/encoder.sp (transistors), the logic gates' input pins as
#                capacitors on Q1..Q15, and the gates themselves in d_cosim; B0..B3 come out of
#                kit buffers on VDDD. Committed as cells/encoder_cosim.inc (make check compares).
#   VERILOG_OUT  module encoder_logic_cosim: the same gates as instances of the kit's Verilog
#                cell models, named connections from the kit's SPICE pin lists (build/rtl).
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/gen_encoder_cosim.tcl SPICE_OUT VERILOG_OUT"
    exit 2
}
lassign $argv spice_out verilog_out
set kit_spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
# input pin capacitance of the logic cells, from the kit's typical Liberty (2.3 to 3.4 fF)
set pin_ff 3

proc slurp {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# SPICE lines with their continuations joined
proc lines {text} {
    set out {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# pin names of every kit cell, supplies dropped
set pins [dict create]
foreach line [lines [slurp $kit_spice]] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
        dict set pins $cell [lrange $rest 0 end-2]
    }
}

set ports {}
set registers {}
set loads {}
set gates {}
foreach line [lines [slurp [file join $root cells encoder.sp]]] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+encoder\s+(.*)$} $line -> rest]} {
        set ports $rest
    } elseif {[regexp -nocase {^x} $line]} {
        set cell [lindex $line end]
        if {![dict exists $pins $cell]} { error "cell $cell of cells/encoder.sp is not in the kit" }
        if {[string match *dfrbpq* $cell]} {
            lappend registers $line
        } else {
            set nets [lrange $line 1 end-3]
            if {[llength $nets] != [llength [dict get $pins $cell]]} {
                error "pin count of [lindex $line 0] does not match $cell"
            }
            lappend gates [list [lindex $line 0] $cell $nets]
        }
    } elseif {[regexp -nocase {^c} $line]} {
        lappend loads $line
    }
}
if {[llength $ports] != 38 || [llength $registers] != 15 || ![llength $gates]} {
    error "cells/encoder.sp: expected 38 ports, 15 registers and the logic gates"
}
set qs [lrange $ports 17 31]
set bs [lrange $ports 32 35]

# gate inputs on each register output
set fanout [dict create]
foreach q $qs { dict set fanout $q 0 }
foreach g $gates {
    lassign $g name cell nets
    foreach net [lrange $nets 1 end] {
        if {[dict exists $fanout $net]} { dict incr fanout $net }
    }
}

set dq [lmap q $qs {string tolower "d_$q"}]
set db [lmap b $bs {string tolower "d_$b"}]
set bd [lmap b $bs {format "${b}_L"}]
set s {}
lappend s "* encoder_cosim - GENERATED FILE: written by scripts/gen_encoder_cosim.tcl from cells/encoder.sp."
lappend s "* The encoder for the slow 250 MS/s ramps: its registers on transistors, its bubble correction"
lappend s "* and thermometer-to-binary gates as the kit's Verilog cell models in d_cosim"
lappend s "* (build/rtl/encoder_logic_cosim.vvp from 'make rtl'). The gates have zero delay there, so"
lappend s "* this view stays out of every run that times the encoder (ramp500, the sine, the encoder"
lappend s "* bench), and the gates' supply current is not simulated."
lappend s ".subckt encoder_cosim $ports"
lappend s "* registers and their wire loads, as in cells/encoder.sp"
lappend s {*}$registers {*}$loads
lappend s "* input pins of the gates in d_cosim, ${pin_ff} fF each (kit Liberty, typical)"
foreach q $qs {
    lappend s "CPIN$q $q VSS [expr {[dict get $fanout $q] * $pin_ff}]f"
}
lappend s "ABQ \[ $qs \] \[ $dq \] encoder_cosim_adcb"
lappend s "AENC \[ $dq \] \[ $db \] encoder_cosim_vlog"
lappend s "ABB \[ $db \] \[ $bd \] encoder_cosim_dacb"
lappend s "* the last gate's output stage on transistors: outdrv's registers see a kit cell's edge"
foreach b $bs l $bd { lappend s "XO$b $b $l VDDD VSS sg13g2_buf_1" }
lappend s ".model encoder_cosim_adcb adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p"
lappend s ".model encoder_cosim_vlog d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/rtl/encoder_logic_cosim.vvp\"\]"
lappend s "+ delay=1p"
lappend s ".model encoder_cosim_dacb dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}"
lappend s "+ input_load=1f t_rise=30p t_fall=30p"
lappend s ".ends encoder_cosim"

set v {}
lappend v "// encoder_logic_cosim - GENERATED FILE: written by scripts/gen_encoder_cosim.tcl from cells/encoder.sp."
lappend v "`timescale 1ns/1ps"
lappend v ""
set decl [concat [lmap q $qs {format "    input  wire %s" $q}] [lmap b $bs {format "    output wire %s" $b}]]
lappend v "module encoder_logic_cosim ("
lappend v [join $decl ",\n"]
lappend v ");"
set known [concat $qs $bs]
set wires {}
foreach g $gates {
    foreach net [lindex $g 2] {
        if {$net ni $known && $net ni $wires} { lappend wires $net }
    }
}
if {[llength $wires]} { lappend v "    wire [join $wires {, }];" }
foreach g $gates {
    lassign $g name cell nets
    set conn [lmap pin [dict get $pins $cell] net $nets {format ".%s(%s)" $pin $net}]
    lappend v "    $cell $name ([join $conn {, }]);"
}
lappend v "endmodule"

foreach {path text} [list $spice_out $s $verilog_out $v] {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $text "\n"]
    close $fh
}
puts "gen_encoder_cosim: wrote $spice_out and $verilog_out"
