# oxrail: the grading of one lab layout, shared by every labs/NN_*/check.tcl.
#   ox_lab_check CELL LABDIR ARGV
# ARGV: [-h | --help] [--] [LAYOUT.mag | LAYOUT.gds]; without a layout the lab's reference is built
# and graded. Prints one line per check (PASS/FAIL with the reason) and exits with one of
# ox_lab_exits. The layout given is only read, wherever it lies: each grading works in a fresh folder
# of its own, build/labs/<lab>/<file name>-<date>-<time>-<pid>/ (ox_lab_run_folder), which keeps
# report.txt (what was printed) and layout.png (the graded row with its DRC markers).

source [file join [file dirname [info script]] oxrail.tcl]
source [file join [file dirname [info script]] checks.tcl]

# The exit codes of every lab's check.tcl.
set ::ox_lab_exits {
    0 "every check passed"
    1 "the layout was graded and a check failed: its FAIL line says why"
    2 "the layout was refused, nothing graded: a wrong argument, no such file, not a readable .mag or .gds, no cell of the lab's name in a GDS, or a subcell that cannot be found"
    3 "this machine cannot grade: the kit (nokit), a tool not on PATH, PYTHON_EXE, or the project's own path"
}

proc ox_lab_usage {lab cell} {
    set u "usage: tclsh [file join labs $lab check.tcl] \[-h | --help\] \[--\] \[LAYOUT.mag | LAYOUT.gds\]\n"
    append u "Grades LAYOUT as $cell, or without it the lab's reference layout: template and pins,\n"
    append u "Magic DRC, KLayout DRC, LVS, extracted simulation at tt and at ss. A layout whose top cell\n"
    append u "places subcells is flattened first; a GDS must hold a cell named $cell. The layout is only\n"
    append u "read; the results go to a new folder build/labs/$lab/<file name>-<date>-<time>-<pid>/\n"
    append u "(report.txt, layout.png). \"--\" ends the options, for a file whose name starts with \"-\".\n"
    append u "Exit codes:\n"
    foreach {c w} $::ox_lab_exits { append u "  $c  $w\n" }
    return $u
}

# Refuse the input: nothing is graded (exit 2).
proc ox_lab_refuse {msg} {
    puts "refused: $msg"
    exit 2
}

# One line of the grading, printed and kept in the run folder's report.txt.
proc ox_lab_say {line} {
    puts $line
    flush stdout
    if {[info exists ::ox_lab_report]} {
        set h [open $::ox_lab_report a]
        puts $h $line
        close $h
    }
}

# The layout named by ARGV, or "" for the reference; prints USAGE and exits on -h/--help or a wrong
# argument. "--" ends the options, so that any file name can be given.
proc ox_lab_args {argv usage} {
    set files {}
    set opts 1
    foreach a $argv {
        if {$opts && $a in {-h --help}} { puts -nonewline $usage; exit 0 }
        if {$opts && $a eq "--"} { set opts 0; continue }
        lappend files $a
    }
    if {[llength $files] > 1} {
        puts -nonewline $usage
        ox_lab_refuse "give one layout, not [llength $files]"
    }
    if {[llength $files] && [lindex $files 0] eq ""} {
        ox_lab_refuse "the layout's file name is empty (to grade the reference, give no argument)"
    }
    return [lindex $files 0]
}

# Refuse FILE unless it is a readable .mag or .gds file of this kit; returns mag or gds. A .mag is
# read as text here (its header, tech and end); what Magic and KLayout say of the rest comes later.
proc ox_lab_input {file} {
    global ox
    if {![file exists $file]} {
        if {![catch {file readlink $file} to]} { ox_lab_refuse "$file: a link to '$to', which does not exist" }
        ox_lab_refuse "$file: no such file"
    }
    if {![file isfile $file]} { ox_lab_refuse "$file: not a file (a [file type [file normalize $file]])" }
    if {[catch {open $file rb} h]} { ox_lab_refuse "$file: cannot be read: $h" }
    set ext [string tolower [file extension $file]]
    if {$ext eq ".mag"} {
        set t [read $h]
        close $h
        if {$t eq ""} { ox_lab_refuse "$file: empty file" }
        if {![regexp {^magic\r?\n} $t]} { ox_lab_refuse "$file: not a Magic layout (no 'magic' header line)" }
        if {![regexp -line {^tech (\S+)} $t - tech]} { ox_lab_refuse "$file: no 'tech' line" }
        if {$tech ne $ox(pdk)} { ox_lab_refuse "$file: drawn for tech '$tech', this lab is $ox(pdk)" }
        if {![regexp -line {^<< end >>\r?$} $t]} { ox_lab_refuse "$file: truncated (no '<< end >>' line)" }
        return mag
    }
    set head [read $h 4]
    close $h
    if {$ext ni {.gds .gds2}} { ox_lab_refuse "$file: give a .mag or .gds layout (the name ends in '$ext')" }
    if {$head eq ""} { ox_lab_refuse "$file: empty file" }
    if {$head ne "\x00\x06\x00\x02"} { ox_lab_refuse "$file: not a GDSII stream (it does not start with a HEADER record)" }
    return gds
}

# NAME as a folder name every tool takes: letters, digits and . _ + - kept, anything else "_", a
# leading "." or "-" behind "_", at most 48 characters; "layout" for an empty name.
proc ox_safe_name {name} {
    set s [string range [regsub -all {[^A-Za-z0-9._+-]} $name _] 0 47]
    if {[string index $s 0] in {. -}} { set s _$s }
    return [expr {$s eq "" ? "layout" : $s}]
}

# A fresh folder of its own for one grading, build/labs/LAB/<NAME made safe>-<date>-<time>-<pid>,
# made with mkdir, which fails on a folder that exists: a second grading in the same second by the
# same process number takes the next suffix (-2, -3 ...), and no grading ever shares one.
proc ox_lab_run_folder {lab name} {
    set base [file join $::ox_root build labs $lab]
    file mkdir $base
    set stem "[ox_safe_name $name]-[clock format [clock seconds] -format %Y%m%d-%H%M%S]-[pid]"
    for {set k 1} {$k <= 100} {incr k} {
        set dir [file join $base [expr {$k == 1 ? $stem : "$stem-$k"}]]
        if {![catch {exec mkdir $dir 2>@1}]} { return $dir }
    }
    error "no new run folder could be made in [ox_rel $base] (a hundred of $stem exist)"
}

# The subcells a Magic layout FILE places ("use NAME INSTANCE ?PATH?"), each whose NAME.mag lies in
# PATH (relative to FILE's folder; $VAR and ~ expanded) or beside FILE, at every level: a dict
# NAME -> its file. A subcell found nowhere is left to Magic, which also looks in the kit's libraries.
proc ox_mag_subcells {file {found {}}} {
    foreach line [split [ox_read $file] \n] {
        if {![regexp {^use (\S+) \S+(?: (.+?))?\s*$} $line - name path]} continue
        # a name holding "/" would put its copy outside the run folder: Magic alone may look for it
        if {[dict exists $found $name] || [string first / $name] >= 0} continue
        set path [ox_expand_path $path]
        foreach d [list [file join [file dirname $file] $path] [file dirname $file]] {
            set f [file join $d $name.mag]
            if {[file isfile $f]} {
                dict set found $name $f
                set found [ox_mag_subcells $f $found]
                break
            }
        }
    }
    return $found
}

# PATH with each $VAR or ${VAR} replaced by that environment variable and a leading ~ by HOME, as
# Magic reads a "use" line's path (the text is data: nothing in it is evaluated).
proc ox_expand_path {path} {
    set out ""
    while {[regexp -indices {\$\{?(\w+)\}?} $path m v]} {
        set var [string range $path {*}$v]
        append out [string range $path 0 [lindex $m 0]-1] [expr {[info exists ::env($var)] ? $::env($var) : ""}]
        set path [string range $path [lindex $m 1]+1 end]
    }
    append out $path
    if {[string index $out 0] eq "~" && [info exists ::env(HOME)]} { set out $::env(HOME)[string range $out 1 end] }
    return $out
}

# Copy the Magic layout FILE and the subcells it places (ox_mag_subcells) into the folder INPUT,
# each as <name>.mag, the PATH of their "use" lines dropped so that Magic finds them there. FILE's
# copy is TOP.mag, TOP a name none of its subcells has. Returns TOP.
proc ox_mag_copy {file input} {
    set subs [ox_mag_subcells $file]
    set top layout
    while {[dict exists $subs $top]} { append top _ }
    dict for {name f} [dict merge [dict create $top $file] $subs] {
        set lines [lmap l [split [ox_read $f] \n] {
            if {[regexp {^use (\S+) (\S+)} $l - n i] && [dict exists $subs $n]} { string cat "use $n $i" } else { set l }
        }]
        ox_write [file join $input $name.mag] [join $lines \n]
    }
    return $top
}

# Take the input layout FILE (of KIND mag or gds) into DIR/CELL.mag, a flat cell, through copies in
# DIR/input/ (the tools never see FILE's own name); refuses what Magic or KLayout cannot read, naming
# FILE. Returns "flat" or "flattened N subcells: ...".
proc ox_lab_take {file kind dir cell} {
    global ox
    set input [file join $dir input]
    file mkdir $input
    if {$kind eq "mag"} {
        set top [ox_mag_copy $file $input]
        set log [ox_magic $dir take.log [file join $::ox_root scripts magic_take.tcl] mag input/$top $cell hier.gds]
        set t [ox_read $log]
        foreach e [ox_magic_read_errors $log] {
            if {[regexp {File (\S+) couldn't be read} $e - f] && [file tail $f] ne "$top.mag"} {
                ox_lab_refuse "$file places subcell [file rootname [file tail $f]], whose layout [file tail $f] is neither beside it nor in the kit's cell libraries"
            }
            ox_lab_refuse "$file: Magic cannot read it: [string map [list "File $top " "the file "] [string trim $e]] (see [ox_rel $log])"
        }
        if {![regexp -line {^SUBCELLS } $t]} {
            if {![file exists [file join $dir $cell.mag]]} { ox_lab_refuse "$file: Magic saved no $cell.mag from it (see [ox_rel $log])" }
            return flat
        }
        set gds hier.gds
    } else {
        file copy -- $file [file join $input layout.gds]
        set gds input/layout.gds
        set top $cell
    }
    set log [file join $dir flatten.log]
    if {[catch {ox_run $dir $log $::env(PYTHON_EXE) [file join $::ox_root scripts gds_flatten.py] $gds input/flat.gds $top $cell}]} {
        set why [lindex [lsearch -all -inline [split [ox_read $log] \n] gds_flatten:*] end]
        set why [regsub { in Layout\.read$} [regsub {^gds_flatten: \S+: } $why ""] ""]
        ox_lab_refuse "$file: [string map [list $gds [file tail $file]] [expr {$why eq "" ? "KLayout cannot read it" : $why}]] (see [ox_rel $log])"
    }
    set how [string trim [ox_read $log]]
    set hd [expr {round($ox(height_dbl) * 200)}]
    set log [ox_magic $dir take_gds.log [file join $::ox_root scripts magic_take.tcl] gds input/flat.gds $cell \
        $ox(site) [dict get $ox(form,2) site] $hd]
    foreach e [ox_magic_read_errors $log] { ox_lab_refuse "$file: Magic cannot read it: [string trim $e] (see [ox_rel $log])" }
    if {![file exists [file join $dir $cell.mag]]} { ox_lab_refuse "$file: Magic saved no $cell.mag from it (see [ox_rel $log])" }
    return $how
}

# The graded cell's corner {x y} (um) in the DRC row TOP of DIR.
proc ox_lab_origin {dir top cell} {
    set p [lsearch -inline -index 0 [ox_mag_placements [file join $dir $top.mag]] $cell]
    return [expr {[llength $p] ? [list [lindex $p 3] [lindex $p 6]] : {0 0}}]
}

# DIR/layout.png: the DRC row TOP (DIR/TOP.gds) in the kit's colours, with both DRC tools' error
# areas (DIR/TOP.*_drc.markers) framed over it. Returns the number of areas framed.
proc ox_lab_picture {dir top} {
    set marks {}
    foreach tool {magic klayout} {
        set f [file join $dir $top.${tool}_drc.markers]
        if {[file exists $f]} {
            foreach l [split [ox_read $f] \n] { if {$l ne ""} { lappend marks "$l ($tool)" } }
        }
    }
    ox_write [file join $dir markers.txt] [join $marks \n]
    set lyp [file join [ox_kit] libs.tech klayout tech sky130A.lyp]
    set log [file join $dir picture.log]
    ox_run $dir $log $::env(PYTHON_EXE) [file join $::ox_root scripts layout_png.py] $top.gds layout.png \
        --lyp $lyp --markers markers.txt
    if {![regexp {(\d+) markers?} [ox_read $log] - n]} { error "layout_png.py said nothing of its markers (see [ox_rel $log])" }
    return $n
}

# The views a grading needs, each made on its own, so that one the layout cannot give leaves the
# others: Magic's LEF and LVS netlist (DIR/CELL.lef, CELL.lvs.spice), its R+C netlist (CELL.rc.spice)
# in a run of its own, and xschem's netlist of the schematic SCH (CELL.spice). Returns a dict view
# (lvs rc sch) -> "" when made, else why not, in the student's terms; and shorts -> the pin pairs
# Magic found shorted in the layout ({A Y} ...).
proc ox_lab_views {dir cell sch} {
    set v [dict create lvs "" rc "" sch "" shorts {}]
    foreach {key what name} {lvs {lef lvs} "the extraction of your layout (LEF and LVS netlist)" rc {rc} "the R+C extraction of your layout"} {
        set log [file join $dir views_$key.log]
        set rc [catch {ox_magic $dir views_$key.log [file join $::ox_root scripts magic_out.tcl] $cell {*}$what} err]
        dict set v shorts [lsort -unique [concat [dict get $v shorts] [ox_lab_shorts $log]]]
        set files [lmap w $what {file join $dir $cell.[dict get {lef lef lvs lvs.spice rc rc.spice} $w]}]
        set miss [lmap f $files { expr {[file exists $f] ? [continue] : [file tail $f]} }]
        if {$rc || [llength $miss]} {
            set why [expr {$rc ? "Magic stopped: [regsub { \(see [^)]*\)$} [regsub {^magic failed: } $err ""] ""]" : "Magic wrote no [join $miss {, }]"}]
            if {[llength [dict get $v shorts]]} { set why "[ox_lab_shorts_text [dict get $v shorts]]; $why" }
            dict set v $key "$name failed: $why (see [ox_rel $log])"
        }
    }
    if {[catch {ox_xschem $sch $dir} err]} { dict set v sch "xschem could not netlist the lab's schematic: $err" }
    return $v
}

# The pairs of ports Magic's LOG says are electrically shorted, each as a sorted pair.
proc ox_lab_shorts {log} {
    if {![file exists $log]} { return {} }
    set out {}
    foreach {- a b} [regexp -all -inline {Ports "([^"]+)" and "([^"]+)" are electrically shorted} [ox_read $log]] {
        lappend out [lsort [list $a $b]]
    }
    lsort -unique $out
}
proc ox_lab_shorts_text {shorts} {
    join [lmap p $shorts {string cat "pins [join $p { and }] are one net in your layout (Magic: ports \"[lindex $p 1]\" and \"[lindex $p 0]\" are electrically shorted)"}] "; "
}

# What to do about a layout whose ports stand in another order than on the schematic's .subckt line
# PINS: Magic's commands that number every port by its place on that line (ext2spice writes the ports
# in the order of their index; every label of a port's name takes the index).
proc ox_lab_port_order_fix {pins} {
    set i 0
    set cmds [lmap p $pins { string cat "port $p index [incr i]" }]
    return "number every port by its place on the schematic's line, in Magic: [join $cmds {; }]; then save"
}

# Error "not run: WHY" for the first of the views KEYS (ox_lab_views) that could not be made.
proc ox_lab_need {views args} {
    foreach k $args {
        if {[dict get $views $k] ne ""} { error "not run: [dict get $views $k]" }
    }
}

proc ox_lab_check {cell labdir argv} {
    global ox ox_root
    set lab [file tail $labdir]
    set layout [ox_lab_args $argv [ox_lab_usage $lab $cell]]
    ox_env_ready $::ox_tools(lab)
    set sch [file join $labdir $cell.sch]
    if {$layout ne ""} { set kind [ox_lab_input $layout] }
    set dir [ox_lab_run_folder $lab [expr {$layout eq "" ? "reference" : [file tail $layout]}]]
    set ::ox_lab_report [file join $dir report.txt]
    if {$layout eq ""} {
        ox_lab_say "grading the reference layout [file join labs $lab $cell.tcl] as $cell"
        ox_magic $dir $cell.build.log [file join $ox_root scripts build_cell.tcl] [file join $labdir $cell.tcl]
    } else {
        ox_lab_say "grading $layout as $cell"
        set how [ox_lab_take $layout $kind $dir $cell]
        if {$how ne "flat"} { ox_lab_say "its top cell places subcells: $how into one flat $cell" }
    }
    ox_lab_say "results in [ox_rel $dir]/"
    set tap oxrail__tap_1
    ox_magic $dir $tap.build.log [file join $ox_root scripts build_cell.tcl] \
        [file join $ox_root cells $tap $tap.tcl]
    set failed 0
    set row row_$cell
    set frame "um, in $cell's own coordinates"
    set views [ox_lab_views $dir $cell $sch]
    set steps [list \
        "template and pins" {
            ox_lab_need $views lvs sch
            ox_chk_template $cell [file join $dir $cell.lef] [file join $dir $cell.spice]
        } \
        "Magic DRC (tap | cell | tap)" {
            ox_drc_contexts $dir $dir [list $cell] $tap
            ox_chk_magic_drc $dir $row [ox_lab_origin $dir $row $cell]
        } \
        "KLayout DRC (tap | cell | tap)" {
            ox_chk_klayout_drc [file join $dir $row.gds] 1 [ox_lab_origin $dir $row $cell]
        } \
        "LVS" {
            ox_lab_need $views lvs sch
            set sh [dict get $views shorts]
            if {[catch {ox_chk_lvs $dir $cell [file join $dir $cell.lvs.spice] [file join $dir $cell.spice]} res]} {
                if {[string match "ports in another order*" $res]} {
                    set fix [ox_lab_port_order_fix [ox_subckt_pins [file join $dir $cell.spice] $cell {}]]
                    set res [expr {[regexp {^(.*)( \(see [^()]*\))$} $res - head see] ? "$head; $fix$see" : "$res; $fix"}]
                }
                error [expr {[llength $sh] ? "[ox_lab_shorts_text $sh]; $res" : $res}]
            }
            if {[llength $sh]} { error "[ox_lab_shorts_text $sh], yet netgen matched: $res" }
            set res
        } \
        "extracted simulation tt" {
            ox_lab_need $views rc
            ox_chk_sim $cell [file join $dir $cell.rc.spice] tt [file join $dir sim_tt]
        } \
        "extracted simulation ss" {
            ox_lab_need $views rc
            ox_chk_sim $cell [file join $dir $cell.rc.spice] ss [file join $dir sim_ss]
        }]
    foreach {what body} $steps {
        if {[catch $body res]} {
            if {[string match *DRC* $what] && [string match "* at (*" $res]} { append res " ($frame)" }
            ox_lab_say "FAIL $what: [string map {\n { | }} $res]"
            incr failed
        } else {
            ox_lab_say "PASS $what: $res"
        }
    }
    if {[file exists [file join $dir $row.gds]]} {
        if {[catch {ox_lab_picture $dir $row} res]} {
            ox_lab_say "picture: none drawn ($res)"
        } else {
            ox_lab_say "picture: [ox_rel [file join $dir layout.png]] (tap | cell | tap, $res DRC error areas framed)"
        }
    }
    if {$failed} {
        ox_lab_say "$cell: $failed check(s) failed; report: [ox_rel $::ox_lab_report]"
        exit 1
    }
    ox_lab_say "$cell: all checks passed; report: [ox_rel $::ox_lab_report]"
    exit 0
}
