# study_corner.tcl - the sign-off's corners (process, passives, supply, temperature) for the
# study decks outside CI that run one cell with kit cells (clock_study, hold_study).
# fs_low is fs at 1.14 V.
set study_corners {
    tt {tt typ typ 1.20 27}
    ss {ss wcs wcs 1.14 0}
    ff {ff bcs bcs 1.26 70}
    sf {sf wcs bcs 1.20 0}
    fs {fs bcs wcs 1.20 70}
    fs_low {fs bcs wcs 1.14 70}
}
set study_pdk /opt/pdk/ihp-sg13g2

# the run folder build/KIND/CORNER with ngspice's set-up for the kit; stops on an unknown corner
proc study_dir {root kind corner} {
    global study_corners study_pdk
    if {![dict exists $study_corners $corner]} { puts stderr "run.tcl: unknown corner '$corner'"; exit 1 }
    set dir [file join $root build $kind $corner]
    file mkdir $dir
    file copy -force $study_pdk/libs.tech/ngspice/.spiceinit $dir
    set ::env(PDK_ROOT) [file dirname $study_pdk]
    set ::env(PDK) [file tail $study_pdk]
    return $dir
}

# a deck's first lines after its TITLE: the corner's models, the kit's cells, CELL, options
proc study_head {title corner cell} {
    global study_corners study_pdk
    lassign [dict get $study_corners $corner] mos res cap vdd temp
    set models $study_pdk/libs.tech/ngspice/models
    set head "* $title\n"
    append head ".lib $models/cornerMOSlv.lib mos_$mos\n"
    append head ".lib $models/cornerRES.lib res_$res\n"
    append head ".lib $models/cornerCAP.lib cap_$cap\n"
    append head ".include $study_pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
    append head ".include $cell\n"
    append head ".option reltol=1e-4 method=gear\n.temp $temp\n.param vdd=$vdd\n.param vddd=$vdd\n"
    return $head
}
