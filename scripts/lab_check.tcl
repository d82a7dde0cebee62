# oxrail: the grading of one lab layout, shared by every labs/NN_*/check.tcl.
#   ox_lab_check CELL LABDIR ARGV
# ARGV: [LAYOUT.mag|LAYOUT.gds]; without it the lab's reference layout is built and graded.
# Prints one line per check (PASS/FAIL with the reason) and exits non-zero on any FAIL.
# The layout given is only read: all work happens in build/labs/<lab>/<layout name>/.

source [file join [file dirname [info script]] oxrail.tcl]
source [file join [file dirname [info script]] checks.tcl]

proc ox_lab_die {msg} {
    puts "ERROR: $msg"
    exit 2
}

# Check that FILE is a layout we can read, before any tool sees it.
proc ox_lab_input {file cell} {
    global ox
    if {![file exists $file]} { ox_lab_die "$file: no such file" }
    if {![file isfile $file] || ![file readable $file]} { ox_lab_die "$file: not a readable file" }
    switch -- [string tolower [file extension $file]] {
        .mag {
            set t [ox_read $file]
            if {![regexp {^magic\n} $t]} { ox_lab_die "$file: not a Magic layout (no 'magic' header line)" }
            if {![regexp -line {^tech (\S+)} $t - tech]} { ox_lab_die "$file: no 'tech' line" }
            if {$tech ne $ox(pdk)} { ox_lab_die "$file: drawn for tech '$tech', this lab is $ox(pdk)" }
            if {![regexp -line {^<< end >>$} $t]} { ox_lab_die "$file: truncated (no '<< end >>')" }
            foreach {- sub} [regexp -all -inline -line {^use (\S+)} $t] {
                ox_lab_die "$file: uses subcell $sub; give a flat layout of $cell"
            }
            return mag
        }
        .gds - .gds2 {
            set f [open $file rb]; set head [read $f 4]; close $f
            if {$head ne "\x00\x06\x00\x02"} { ox_lab_die "$file: not a GDSII stream (bad header record)" }
            return gds
        }
        default { ox_lab_die "$file: give a .mag or .gds layout" }
    }
}

proc ox_lab_check {cell labdir argv} {
    global ox ox_root
    ox_kit
    set lab [file tail $labdir]
    set sch [file join $labdir $cell.sch]
    if {[llength $argv] > 1} { ox_lab_die "usage: tclsh [file join labs $lab check.tcl] \[LAYOUT.mag|LAYOUT.gds\]" }
    set layout [lindex $argv 0]
    if {$layout eq ""} {
        set name reference
    } else {
        set kind [ox_lab_input $layout $cell]
        set name [file rootname [file tail $layout]]
    }
    set dir [file join $ox_root build labs $lab $name]
    file delete -force $dir
    file mkdir $dir

    # the layout under grading, as $cell.mag in the run folder; the tap from source
    if {$layout eq ""} {
        ox_magic $dir $cell.build.log [file join $ox_root scripts build_cell.tcl] [file join $labdir $cell.tcl]
        puts "grading the reference layout [file join labs $lab $cell.tcl]"
    } elseif {$kind eq "mag"} {
        file copy [file normalize $layout] [file join $dir $cell.mag]
        puts "grading $layout"
    } else {
        set hd [expr {round($ox(height_dbl) * 200)}]
        ox_write [file join $dir gds2mag.tcl] [string map [list @F [file normalize $layout] @C $cell @S $ox(site) \
                @D [dict get $ox(form,2) site] @H $hd] {
            gds read @F
            if {[lsearch [cellname list allcells] @C] < 0} { puts "NOCELL"; quit -noprompt }
            load @C
            # a GDS carries no LEF properties: give it the template's (the geometry is graded), the
            # double-height form's (SITE, SYMMETRY Y only) to a cell of the double height
            set bb [property FIXED_BBOX]
            set dbl [expr {[llength $bb] == 4 && [lindex $bb 3] - [lindex $bb 1] == @H}]
            property LEFclass CORE
            property LEFsite [expr {$dbl ? "@D" : "@S"}]
            property LEFsymmetry [expr {$dbl ? "Y" : "X Y"}]
            save @C.mag
            quit -noprompt
        }]
        set log [ox_magic $dir gds2mag.log [file join $dir gds2mag.tcl]]
        if {[string match *NOCELL* [ox_read $log]] || ![file exists [file join $dir $cell.mag]]} {
            ox_lab_die "$layout: no cell $cell in this GDS"
        }
        puts "grading $layout"
    }
    set tap oxrail__tap_1
    ox_magic $dir $tap.build.log [file join $ox_root scripts build_cell.tcl] \
        [file join $ox_root cells $tap $tap.tcl]
    set failed 0
    set results {}
    set steps [list \
        "template and pins" {
            ox_magic $dir views.log [file join $ox_root scripts magic_out.tcl] $cell lef lvs rc
            ox_xschem $sch $dir
            ox_chk_template $cell [file join $dir $cell.lef] [file join $dir $cell.spice]
        } \
        "Magic DRC (tap | cell | tap)" {
            ox_drc_contexts $dir $dir [list $cell] $tap
            ox_chk_magic_drc $dir row_$cell
        } \
        "KLayout DRC (tap | cell | tap)" {
            ox_chk_klayout_drc [file join $dir row_$cell.gds] 1
        } \
        "LVS" {
            ox_chk_lvs $dir $cell [file join $dir $cell.lvs.spice] [file join $dir $cell.spice]
        } \
        "extracted simulation tt" {
            ox_chk_sim $cell [file join $dir $cell.rc.spice] tt [file join $dir sim_tt]
        } \
        "extracted simulation ss" {
            ox_chk_sim $cell [file join $dir $cell.rc.spice] ss [file join $dir sim_ss]
        }]
    foreach {what body} $steps {
        if {[catch $body res]} {
            puts "FAIL $what: [string map {\n { | }} $res]"
            incr failed
        } else {
            puts "PASS $what: $res"
        }
        flush stdout
    }
    if {$failed} {
        puts "$cell: $failed check(s) failed"
        exit 1
    }
    puts "$cell: all checks passed"
    exit 0
}
