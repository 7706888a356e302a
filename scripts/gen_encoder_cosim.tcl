# gen_encoder_cosim.tcl - the encoder's logic-simulation view for the slow 250 MS/s ramps.
#
#   tclsh scripts/gen_encoder_cosim.tcl SPICE_OUT VERILOG_OUT
#
# Reads cells/encoder.sp, cells/trim_ctrl_cosim.inc and rtl/trim_ctrl_cosim.sv, and writes:
#   SPICE_OUT    subckt encoder_cosim: the encoder's 15 registers and wire loads as in
#                cells/encoder.sp (transistors), the gates' input pins as capacitors on Q1..Q15,
#                and kit buffers that drive B0..B3 from BL0..BL3; subckt logic_cosim:
#                trim_ctrl_cosim with BL0..BL3 added, one d_cosim for the controller and the
#                encoder's gates. ngspice runs one Icarus image a process, so both share it.
#                Committed as cells/encoder_cosim.inc (make check compares).
#   VERILOG_OUT  module encoder_logic_cosim (the gates as instances of the kit's Verilog cell
#                models, named connections from the kit's SPICE pin lists) and module
#                logic_cosim around it and trim_ctrl_cosim (build/rtl).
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

set bl [lmap b $bs {regsub {^B} $b BL}]
set encoder_ports [concat [lrange $ports 0 end-2] $bl [lrange $ports end-1 end]]
set s {}
lappend s "* encoder_cosim - GENERATED FILE: written by scripts/gen_encoder_cosim.tcl from cells/encoder.sp."
lappend s "* The encoder for the slow 250 MS/s ramps: its registers on transistors, its bubble correction"
lappend s "* and thermometer-to-binary gates as the kit's Verilog cell models in d_cosim"
lappend s "* (build/rtl/logic_cosim.vvp from 'make rtl'). The gates have zero delay there, so"
lappend s "* this view stays out of every run that times the encoder (ramp500, the sine, the encoder"
lappend s "* bench), and the gates' supply current is not simulated."
lappend s ".subckt encoder_cosim $encoder_ports"
lappend s "* registers and their wire loads, as in cells/encoder.sp"
lappend s {*}$registers {*}$loads
lappend s "* input pins of the gates in d_cosim, ${pin_ff} fF each (kit Liberty, typical)"
foreach q $qs {
    lappend s "CPIN$q $q VSS [expr {[dict get $fanout $q] * $pin_ff}]f"
}
lappend s "* the last gate's output stage on transistors: outdrv's registers see a kit cell's edge"
foreach b $bs l $bl { lappend s "XO$b $b $l VDDD VSS sg13g2_buf_1" }
lappend s ".ends encoder_cosim"
lappend s ""

# logic_cosim: the controller's glue with the gates' outputs added
set glue [slurp [file join $root cells trim_ctrl_cosim.inc]]
set glue [string range $glue [string first ".subckt trim_ctrl_cosim" $glue] end]
set n0 [regsub -all {d_done d_fail} $glue "d_done d_fail [lmap b $bs {string tolower d_$b}]" glue]
set n1 [regsub -all {DONE FAIL\n} $glue "DONE FAIL $bl\n" glue]
set n2 [regsub -all {trim_ctrl_(adcb|vlog|dacb)} $glue {logic_\1} glue]
set n3 [regsub {build/rtl/trim_ctrl_cosim\.vvp} $glue {build/rtl/logic_cosim.vvp} glue]
set n4 [regsub {^\.subckt trim_ctrl_cosim} $glue {.subckt logic_cosim} glue]
set n5 [regsub {\.ends trim_ctrl_cosim} $glue {.ends logic_cosim} glue]
if {"$n0 $n1 $n2 $n3 $n4 $n5" ne "2 2 7 1 1 1"} {
    error "cells/trim_ctrl_cosim.inc: unexpected layout ($n0 $n1 $n2 $n3 $n4 $n5 substitutions)"
}
lappend s "* logic_cosim - trim_ctrl_cosim (cells/trim_ctrl_cosim.inc) with the encoder's gates in the"
lappend s "* same Icarus image: inputs Q1..Q15, RST_N, CLK; outputs the controller's lines, then BL0..BL3."
lappend s [string trimright $glue]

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
lappend v ""
set wrapper_ports {}
foreach line [split [slurp [file join $root rtl trim_ctrl_cosim.sv]] "\n"] {
    if {[regexp {^\s*(input|output)\s+wire\s+(\w+)} $line -> dir name]} { lappend wrapper_ports $dir $name }
}
if {[llength $wrapper_ports] != 2 * 140} { error "rtl/trim_ctrl_cosim.sv: expected 140 ports" }
set decl {}
set conn {}
foreach {dir name} $wrapper_ports {
    lappend decl [format "    %-6s wire %s" $dir $name]
    lappend conn ".$name\($name\)"
}
foreach b $bs { lappend decl "    output wire [string tolower $b]" }
lappend v "module logic_cosim ("
lappend v [join $decl ",\n"]
lappend v ");"
lappend v "    trim_ctrl_cosim controller ([join $conn {, }]);"
set gconn [lmap q $qs {format ".%s(%s)" $q [string tolower $q]}]
foreach b $bs { lappend gconn ".$b\([string tolower $b]\)" }
lappend v "    encoder_logic_cosim gates ([join $gconn {, }]);"
lappend v "endmodule"

foreach {path text} [list $spice_out $s $verilog_out $v] {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $text "\n"]
    close $fh
}
puts "gen_encoder_cosim: wrote $spice_out and $verilog_out"
