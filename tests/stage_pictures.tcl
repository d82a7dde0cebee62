# Stage pictures: scripts/pictures.tcl draws every lab cell's layout (scripts/layout_png.py, from
# build/cells/<cell>.gds of stage build) and its Bennett energy vs ramp (scripts/energy_png.tcl,
# from reports/characterisation.md) as real PNGs of the expected size; markers from a box file
# are drawn in the marker colour, and none without them; bad
# input (a truncated GDS, a malformed marker line, a cell or table missing from the report) is
# refused with exit 2 and a message naming the file and the problem.
if {[info exists argv0] && [file tail $argv0] eq "stage_pictures.tcl"} {
    source [file join [file dirname [info script]] lib.tcl]
}

set pic_dir [ox_scratch pictures]
set pic_report [file join $ox_root reports characterisation.md]
set pic_inv_gds [file join $ox_root build cells oxrail__inv_1.gds]

# Run a command; returns {exit-code stdout stderr}.
proc pic_run {args} {
    set errf [file join $::pic_dir stderr.txt]
    set rc [catch {exec {*}$args < /dev/null 2> $errf} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { ox_fail "cannot run [lindex $args 0]: $out" }
        set code [lindex $ec 2]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $code [string trim $out] [string trim [ox_read $errf]]]
}

proc pic_python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        ox_fail "PYTHON_EXE is not set (KLayout Python is needed for scripts/layout_png.py)"
    }
    return $::env(PYTHON_EXE)
}

proc pic_layout_png {args} {
    pic_run [pic_python] [file join $::ox_root scripts layout_png.py] {*}$args
}

proc pic_energy_png {args} {
    pic_run [info nameofexecutable] [file join $::ox_root scripts energy_png.tcl] {*}$args
}

# {width height} of PNG file F from its header; fails unless F starts with the PNG signature.
proc pic_png_size {f} {
    if {![file exists $f]} { ox_fail "$f: no picture written" }
    set h [open $f rb]
    set head [read $h 24]
    close $h
    ox_expect {[string range $head 0 7] eq "\x89PNG\r\n\x1a\n"} "$f: no PNG signature"
    ox_expect {[string range $head 12 15] eq "IHDR"} "$f: no PNG header chunk first"
    binary scan $head @16II w h
    return [list $w $h]
}

# Pixels of PNG file F in the markers' colour (layout_png.MARKER_COLOUR).
proc pic_marker_pixels {f} {
    lassign [pic_run [pic_python] -c {
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, sys.argv[1])
import klayout.lay as lay
import layout_png
p = lay.PixelBuffer.read_png(sys.argv[2])
print(sum((p.pixel(x, y) & 0xFFFFFF) == layout_png.MARKER_COLOUR
          for y in range(p.height()) for x in range(p.width())))
} [file join $::ox_root scripts] $f] rc out err
    ox_expect {$rc == 0 && [string is integer -strict $out]} "cannot count the marker pixels of $f: $out $err"
    return $out
}

# The lab cells, from the labs' layout sources.
proc pic_lab_cells {} {
    lsort [lmap f [glob [file join $::ox_root labs * oxrail__*.tcl]] { file rootname [file tail $f] }]
}

# dict cell -> expected layout picture height at width W, from each GDS's top-cell box.
proc pic_layout_heights {w} {
    set gds [lmap c [pic_lab_cells] { file join $::ox_root build cells $c.gds }]
    foreach g $gds { if {![file exists $g]} { ox_fail "$g is missing (run stage build or make cells)" } }
    lassign [pic_run [pic_python] -c {
import sys, os, klayout.db as db
for f in sys.argv[2:]:
    ly = db.Layout(); ly.read(f); b = ly.top_cell().dbbox()
    print(os.path.basename(f)[:-4], round(int(sys.argv[1]) * b.height() / b.width()))
} $w {*}$gds] rc out err
    ox_expect {$rc == 0} "cannot read the cells' boxes: $out $err"
    return [join [split $out \n] " "]
}

ox_test "pictures: pictures.tcl draws every lab cell's layout and energy picture" {
    set out_dir [file join $pic_dir all]
    lassign [pic_run [info nameofexecutable] [file join $ox_root scripts pictures.tcl] $out_dir] rc out err
    ox_expect {$rc == 0} "pictures.tcl exit $rc: $err"
    set heights [pic_layout_heights 600]
    set lines [split $out \n]
    set cells [pic_lab_cells]
    ox_expect {[llength $lines] == 2 * [llength $cells]} "[llength $lines] lines for [llength $cells] cells: $out"
    foreach c $cells {
        set png [file join $out_dir $c.png]
        lassign [pic_png_size $png] w h
        ox_expect {$w == 600 && abs($h - [dict get $heights $c]) <= 1} "$png: ${w}x$h, want 600x[dict get $heights $c]"
        ox_expect {"layout_png: $png ${w}x$h, 0 markers" in $lines} "no line 'layout_png: $png ${w}x$h, 0 markers' in: $out"
        set png [file join $out_dir ${c}_energy.png]
        ox_expect {[pic_png_size $png] eq {900 600}} "$png: [join [pic_png_size $png] x], want 900x600"
        ox_expect {[lsearch -glob $lines "energy_png: $png 900x600, * curves"] >= 0} "no energy_png line for $png in: $out"
    }
    format "%d cells, %d PNGs" [llength $cells] [llength $lines]
}

# The Bennett section of the report: from its heading to the next one.
proc pic_bennett_section {} {
    set t [ox_read $::pic_report]
    set at [string first "\n## Bennett clocking: dissipated energy per cycle vs ramp time" $t]
    ox_expect {$at >= 0} "$::pic_report: no Bennett section"
    set end [string first "\n## " $t [expr {$at + 1}]]
    string range $t $at [expr {$end < 0 ? "end" : $end}]
}

ox_test "pictures: energy_png plots the report's dissipated energy of every vector and the mean" {
    set n 0
    foreach c [pic_lab_cells] {
        set dat [file join $pic_dir all ${c}_energy.dat]
        if {![file exists $dat]} { ox_fail "$dat is missing (test above)" }
        set want {}
        foreach {- v es} [regexp -all -line -inline "^\\| $c \\| (\[^|\]+?) \\| dissipated fJ \\| (.*) \\|\$" [pic_bennett_section]] {
            dict set want $v [lmap e [split $es |] { string trim $e }]
        }
        set lines [split [string trim [ox_read $dat]] \n]
        set names [lrange [lindex $lines 0] 2 end]
        ox_expect {[lsort $names] eq [lsort [dict keys $want]] && [lindex $names end] eq "mean"} \
            "$dat: curves {$names}, the report has {[dict keys $want]} (mean last)"
        set col 0
        foreach v $names {
            incr col
            set got [lmap l [lrange $lines 1 end] { lindex $l $col }]
            ox_expect {$got eq [dict get $want $v]} "$dat: $v is {$got}, the report says {[dict get $want $v]}"
        }
        incr n [llength $names]
    }
    format "%d curves equal the report's rows" $n
}

set pic_boxes [file join $pic_dir one_box.txt]
ox_write $pic_boxes "# one small box on the inverter's input\n\n0.50 3.00 0.52 3.02 small box\n"

ox_test "pictures: layout_png draws 1 marker from a box file" {
    set before [ox_read $pic_inv_gds]
    set png [file join $pic_dir marked.png]
    lassign [pic_layout_png $pic_inv_gds $png --lyp [file join [ox_kit] libs.tech klayout tech sky130A.lyp] \
        --markers $pic_boxes --width 300] rc out err
    ox_expect {$rc == 0} "layout_png exit $rc: $err"
    ox_expect {[string match "layout_png: $png 300x*, 1 markers" $out]} "stdout '$out', want 1 markers"
    ox_expect {[ox_read $pic_inv_gds] eq $before} "$pic_inv_gds changed"
    set n [pic_marker_pixels $png]
    ox_expect {$n > 0} "$png: no pixel in the marker colour"
    format "%d pixels in the marker colour" $n
}

ox_test "pictures: layout_png draws no marker colour without markers" {
    set png [file join $pic_dir unmarked.png]
    lassign [pic_layout_png $pic_inv_gds $png --lyp [file join [ox_kit] libs.tech klayout tech sky130A.lyp] \
        --width 300] rc out err
    ox_expect {$rc == 0 && [string match "* 0 markers" $out]} "layout_png exit $rc: $out $err"
    set n [pic_marker_pixels $png]
    ox_expect {$n == 0} "$png: $n pixels in the marker colour without markers"
    format "0 pixels in the marker colour"
}

ox_test "pictures: layout_png refuses a truncated GDS naming it and KLayout's reason" {
    set h [open $pic_inv_gds rb]
    set head [read $h 100]
    close $h
    set bad [file join $pic_dir truncated.gds]
    set h [open $bad wb]
    puts -nonewline $h $head
    close $h
    set png [file join $pic_dir truncated.png]
    lassign [pic_layout_png $bad $png] rc out err
    ox_expect {$rc == 2} "exit $rc on a truncated GDS (want 2): $out $err"
    ox_expect {[string first "layout_png: $bad: " $err] == 0 && [string match -nocase "*end-of-file*" $err]} \
        "message does not name $bad and the reader's end-of-file: $err"
    ox_expect {![file exists $png]} "$png written from a truncated GDS"
    set err
}

ox_test "pictures: layout_png refuses a malformed marker line naming the file and line" {
    set bad [file join $pic_dir bad_boxes.txt]
    ox_write $bad "0.5 3.0 0.52 3.02 fine\n# comment\n0.5 3.0 left\n"
    lassign [pic_layout_png $pic_inv_gds [file join $pic_dir bad_boxes.png] --markers $bad] rc out err
    ox_expect {$rc == 2} "exit $rc on a malformed marker line (want 2): $out $err"
    ox_expect {[string first "layout_png: $bad: line 3:" $err] == 0} "message does not name $bad line 3: $err"
    set err
}

ox_test "pictures: energy_png refuses a cell not in the report naming the cell and the report" {
    lassign [pic_energy_png $pic_report oxrail__nosuch_1 [file join $pic_dir nosuch.png]] rc out err
    ox_expect {$rc == 2} "exit $rc for a cell not in the report (want 2): $out $err"
    ox_expect {[string first "energy_png: $pic_report: " $err] == 0 && [string match "*oxrail__nosuch_1*" $err]} \
        "message does not name $pic_report and oxrail__nosuch_1: $err"
    set err
}

ox_test "pictures: energy_png refuses a report without the Bennett table" {
    set bad [file join $pic_dir no_bennett.md]
    ox_write $bad "# characterisation\n\n| cell | vector | quantity | 1 ns |\n|---|---|---|---|\n| oxrail__inv_1 | A=0 | dissipated fJ | 1.0 |\n"
    lassign [pic_energy_png $bad oxrail__inv_1 [file join $pic_dir no_bennett.png]] rc out err
    ox_expect {$rc == 2} "exit $rc for a report without the Bennett section (want 2): $out $err"
    ox_expect {[string first "energy_png: $bad: no section" $err] == 0} "message does not name $bad and the missing section: $err"
    set err
}
