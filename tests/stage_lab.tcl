# Stage lab: each lab's check.tcl grades its reference clean and fails the planted faults with the
# reason (and a layout with two pins shorted, ../shared/cases/c-2-pins-shorted); a class of 8 layouts with hostile names (made here, in build/tests/lab/) is graded at
# once, each correctly and in a folder of its own; hierarchical layouts are flattened; bad input is
# refused naming the file (exit 2); no input is changed and no earlier result deleted.
set labs [lsort [glob -nocomplain -directory [file join $ox_root labs] -type d *]]
set lab1 [file join $ox_root labs 01_inv_1]
set inv oxrail__inv_1
set cases [file join $ox_root tests cases]
set tclsh [info nameofexecutable]

proc lab_cmd {lab args} { list $::tclsh [file join $lab check.tcl] {*}$args }
proc lab_lines {out pat} { lsearch -all -inline [split $out \n] $pat }
# The checks a grading's output failed, by name ("LVS", "extracted simulation tt" ...).
proc lab_failed {out} { lmap l [lab_lines $out "FAIL *"] { regsub {^FAIL ([^:]*):.*$} $l {\1} } }
# The run folder a grading's output names ("results in DIR/").
proc lab_folder {out} {
    if {![regexp -line {^results in (.*)/$} $out - d]} { return "" }
    return [file join $::ox_root $d]
}
# Every entry under DIR (hidden ones too): a file with its size, time and bytes, a folder with its
# entries, anything else (a link, a fifo) with its type: what "unchanged" compares.
proc lab_snapshot {dir} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir * .*]] {
        if {[file tail $f] in {. ..}} continue
        file lstat $f st
        switch -- $st(type) {
            file      { lappend out [file tail $f] [list $st(size) $st(mtime) [ox_read_bytes $f]] }
            directory { lappend out [file tail $f]/ [lab_snapshot $f] }
            default   { lappend out [file tail $f] $st(type) }
        }
    }
    return $out
}
# The edits of the planted fault tests/cases/<cell>_NAME.edits.
proc lab_fault_edits {name} {
    foreach fc [ox_fault_cases] { if {[dict get $fc name] eq $name} { return [dict get $fc edits] } }
    error "no planted fault $name in tests/cases"
}
proc ox_read_bytes {f} { set h [open $f rb]; set t [read $h]; close $h; return $t }

# ---------------------------------------------------------------- references and planted faults
# Each lab's reference (and lab 1's as a flat GDS) passes every check; every planted fault
# (tests/cases/*.edits applied to the built cell, and the pull-up drawn as pfet_01v8) fails each
# check its case names. At most as many gradings at a time as there are cores.
set jobs {}
set what {}
foreach lab $labs {
    lappend jobs [list [lab_cmd $lab]]
    lappend what [list ref [file tail $lab]]
}
lappend jobs [list [lab_cmd $lab1 [file join $ox_root build cells $inv.gds]]]
lappend what [list gds 01_inv_1]
set pfet [file join $cases oxrail__inv_1_pfet01v8.mag]
lappend jobs [list [lab_cmd $lab1 $pfet]]
lappend what [list pfet 01_inv_1 [ox_read_bytes $pfet]]
# ../shared/cases/c-2-pins-shorted: the reference with one li1 rectangle joining pad A to the output Y
# (DRC clean), graded as it stands
set short [file normalize [file join $ox_root .. shared cases c-2-pins-shorted oxrail__inv_1.A_Y_shorted.mag]]
lappend jobs [list [lab_cmd $lab1 $short]]
lappend what [list short 01_inv_1 [expr {[file readable $short] ? [ox_read_bytes $short] : ""}]]
# ../shared/cases/c-10-port-order-mag: the reference with the port numbers of A and Y exchanged, graded
# as it stands; and a copy mended as docs/labs.md says (Reading the result, LVS lines): the Magic
# commands of the FAIL line the guide shows, run in batch after a box is drawn
set order [file normalize [file join $ox_root .. shared cases c-10-port-order-mag $inv.mag]]
lappend jobs [list [lab_cmd $lab1 $order]]
lappend what [list order 01_inv_1 [expr {[file readable $order] ? [ox_read_bytes $order] : ""}]]
set guide [lsearch -inline -glob [split [ox_read [file join $ox_root docs labs.md]] \n] "    FAIL LVS: ports in another order*"]
if {![regexp {in Magic: (port .*?); then save} $guide - cmds] || ![file readable $order]} {
    ox_test "lab 01_inv_1: c-10 mended as docs/labs.md says passes every check" {
        ox_fail "no case file $order, or docs/labs.md shows no 'FAIL LVS: ports in another order' line with Magic's commands"
    }
} else {
    set d [ox_scratch lab/order]
    file copy $order $d
    file attributes [file join $d $inv.mag] -permissions u+rw
    ox_write [file join $d mend.tcl] "load $inv\nbox 0 0 0 0\n[join [split $cmds {;}] \n]\nsave\nquit -noprompt\n"
    ox_magic $d mend.log [file join $d mend.tcl]
    lappend jobs [list [lab_cmd $lab1 [file join $d $inv.mag]]]
    lappend what [list ordermended 01_inv_1 $cmds]
}
foreach fc [ox_fault_cases] {
    set c [dict get $fc cell]
    set lab [dict get [ox_cells] $c]
    if {![file exists [file join $lab check.tcl]]} continue
    set d [ox_damaged lab/[dict get $fc name] $c [dict get $fc edits]]
    set f [file join $d [dict get $fc name].mag]
    file rename [file join $d $c.mag] $f
    lappend jobs [list [lab_cmd $lab $f]]
    lappend what [list fault [file tail $lab] [ox_read_bytes $f] $f $fc]
}
foreach w $what r [ox_exec_all $jobs [ox_nproc]] {
    lassign $r rc out
    lassign $w kind l
    switch -- $kind {
        ref - gds {
            ox_test "lab $l: [expr {$kind eq "ref" ? "reference layout" : "GDS of the reference"}] passes every check" {
                ox_expect {$rc == 0} "exit $rc: [join [lab_lines $out FAIL*] { | }] $out"
                set n [llength [lab_lines $out PASS*]]
                ox_expect {$n == 6} "$n PASS lines, not 6: $out"
                format "%d checks passed" $n
            }
        }
        pfet {
            ox_test "lab $l: pfet_01v8 pull-up (not hvt) fails LVS naming the device" {
                ox_expect {[ox_read_bytes $pfet] eq [lindex $w 2]} "the check changed its input $pfet"
                ox_expect {$rc == 1} "exit $rc, not 1: $out"
                set line [lindex [lab_lines $out "FAIL LVS*"] 0]
                ox_expect {[regexp {sky130_fd_pr__pfet_01v8[ ,]} $line]} "no LVS failure naming sky130_fd_pr__pfet_01v8: $out"
                set net_a "*layout A \{gate of 1 nfet_01v8, gate of 1 pfet_01v8\} | schematic A \{gate of*"
                ox_expect {[string match $net_a $line] && ![regexp {layout -+ } $line]} \
                    "the unmatched nets are not netgen's (A with its gates): $line"
                set line
            }
        }
        short {
            ox_test "lab $l: pins A and Y shorted (../shared/cases/c-2-pins-shorted): DRC passes, LVS names the short, the simulations say why they did not run" {
                ox_expect {[file readable $short]} "$short: no such case file"
                ox_expect {[ox_read_bytes $short] eq [lindex $w 2]} "the check changed its input $short"
                ox_expect {$rc == 1} "exit $rc, not 1: $out"
                ox_expect {[lab_failed $out] eq {LVS {extracted simulation tt} {extracted simulation ss}}} "failed: [join [lab_failed $out] {, }], not LVS and both simulations: $out"
                set lvs [lindex [lab_lines $out "FAIL LVS*"] 0]
                ox_expect {[string match "FAIL LVS: pins A and Y are one net in your layout*netgen*" $lvs]} "the LVS line names no short and no netgen finding: $lvs"
                foreach c {tt ss} {
                    set sim [lindex [lab_lines $out "FAIL extracted simulation $c*"] 0]
                    ox_expect {[string match "*: not run: the R+C extraction of your layout failed: pins A and Y are one net*" $sim]} "the $c line says not why it did not run: $sim"
                }
                set bad [lsearch -all -inline -regexp [lab_lines $out "FAIL *"] {no such netlist|couldn't open|no such file}]
                ox_expect {![llength $bad]} "a FAIL line names only a file the grader did not make: [join $bad { | }]"
                string range $lvs 0 200
            }
        }
        order {
            ox_test "lab $l: ports numbered in another order (../shared/cases/c-10-port-order-mag): only LVS fails, with the line docs/labs.md shows" {
                ox_expect {[file readable $order]} "$order: no such case file"
                ox_expect {[ox_read_bytes $order] eq [lindex $w 2]} "the check changed its input $order"
                ox_expect {$rc == 1} "exit $rc, not 1: $out"
                ox_expect {[lab_failed $out] eq {LVS}} "failed: [join [lab_failed $out] {, }], not LVS alone: $out"
                set lvs [regsub {\(see [^()]*/([^/()]*)\)$} [lindex [lab_lines $out "FAIL LVS*"] 0] {(see .../\1)}]
                ox_expect {"    $lvs" eq $guide} "the grading says\n    $lvs\nthe guide shows\n$guide"
                string range $lvs 0 200
            }
        }
        ordermended {
            ox_test "lab $l: c-10 mended as docs/labs.md says ([lindex $w 2]) passes every check" {
                ox_expect {$rc == 0} "exit $rc: [join [lab_lines $out FAIL*] { | }]"
                format "%d checks passed" [llength [lab_lines $out PASS*]]
            }
        }
        fault {
            lassign $w - - bytes f fc
            ox_test "lab $l: [dict get $fc fault]: check.tcl fails [join [dict get $fc fails] { and }]" {
                ox_expect {[ox_read_bytes $f] eq $bytes} "the check changed its input $f"
                ox_expect {$rc == 1} "exit $rc, not 1: $out"
                set lines {}
                foreach chk [dict get $fc fails] {
                    set pat [dict get {LVS "FAIL LVS*" sim "FAIL extracted simulation*"} $chk]
                    set line [lindex [lab_lines $out $pat] 0]
                    ox_expect {$line ne ""} "no line '$pat': $out"
                    lappend lines [string range $line 0 160]
                }
                join $lines " | "
            }
        }
    }
}

# ---------------------------------------------------------------- a class of 8 at once
# Eight layouts graded at the same time, as a class would: hostile names, two sharing a base name,
# one named as the reference's folder, one lying where an old run folder of its name was, HOME
# unset for one and a file for another, a hierarchical GDS and a hierarchical .mag. Each must get
# its own grade, in its own new folder, its input unchanged.
set cl [ox_scratch lab/class]
set cells [file join $ox_root build cells]
set good [file join $cells $inv.mag]

# A Magic top cell TOP in DIR placing the built inverter renamed CORE (DIR/CORE.mag), with the
# inverter's boundary: a hierarchical layout of the same geometry.
proc lab_hier_mag {dir top core} {
    set t [ox_read $::good]
    regexp -line {^string FIXED_BBOX (.*)$} $t - bb
    ox_write [file join $dir $core.mag] $t
    ox_write [file join $dir $top.mag] [join [list magic "tech $::ox(pdk)" "magscale 1 2" "timestamp 0" \
        "use $core ${core}_0" "timestamp 0" "transform 1 0 0 0 1 0" "box $bb" \
        "<< properties >>" "string FIXED_BBOX $bb" "<< end >>" ""] \n]
}
# 1 and 2: the reference (HOME unset) and a faulty "reference.mag" (its pull-up a pfet_01v8)
set f2 [file join $cl reference.mag]
file copy $pfet $f2
# 3: a correct inv.mag lying in build/labs/01_inv_1/inv/, where an old grading of inv.mag ran
set f3 [file join $ox_root build labs 01_inv_1 inv inv.mag]
file delete -force [file dirname $f3]
file mkdir [file dirname $f3]
file copy $good $f3
# 4: another student's inv.mag, in a folder with a space, its drain link cut
file mkdir [file join $cl "with space"]
set f4 [file join $cl "with space" inv.mag]
file copy [file join [ox_damaged lab/class_y_cut $inv [lab_fault_edits y_cut]] $inv.mag] $f4
# 5: a correct layout whose name holds a command (HOME a file)
set f5 [file join $cl {[exec touch PWNED].mag}]
file copy $good $f5
# 6: a hierarchical GDS (top oxrail__inv_1 placing the inverter as "core") named semi;colon.gds
set hd [file join $cl hiergds]
file mkdir $hd
lab_hier_mag $hd $inv core
ox_magic $hd gds.log [file join $ox_root scripts magic_out.tcl] $inv gds
set f6 [file join $cl {semi;colon.gds}]
file copy [file join $hd $inv.gds] $f6
# 7: a hierarchical .mag named ".mag", its subcell beside it
file mkdir [file join $cl hiermag]
lab_hier_mag [file join $cl hiermag] "" core
set f7 [file join $cl hiermag .mag]
# 8: "...gds": the inverter with a li1 spacing error (both DRCs), as GDS
set d8 [ox_damaged lab/class_li_spacing $inv {paint locali 0.39 3.40 0.56 3.82}]
ox_magic $d8 gds.log [file join $ox_root scripts magic_out.tcl] $inv gds
set f8 [file join $cl ...gds]
file copy [file join $d8 $inv.gds] $f8

# an earlier result the class must leave alone
set earlier [file join $ox_root build labs 01_inv_1 earlier-result]
file mkdir $earlier
ox_write [file join $earlier report.txt] "an earlier grading\n"
set home_file [file join $cl home-is-a-file]
ox_write $home_file ""
set before [list [lab_snapshot $cl] [lab_snapshot [file dirname $f3]]]

# name, command, env set, env unset, exit code, failed checks, a line the output must hold
set class [list \
    "the reference, HOME unset" [lab_cmd $lab1] {} {HOME} 0 {} "note: HOME is not set*" \
    "reference.mag, pull-up not hvt" [lab_cmd $lab1 $f2] {} {} 1 {LVS} "grading *reference.mag as $inv" \
    "inv.mag lying where its old run folder was" [lab_cmd $lab1 $f3] {} {} 0 {} "grading $f3 as $inv" \
    "another inv.mag, in 'with space/', drain link cut" [lab_cmd $lab1 $f4] {} {} 1 {LVS {extracted simulation tt} {extracted simulation ss}} "grading $f4 as $inv" \
    "\[exec touch PWNED\].mag, HOME a file" [lab_cmd $lab1 $f5] [list HOME $home_file] {} 0 {} "note: HOME '$home_file' is not a folder*" \
    "semi;colon.gds, hierarchical" [lab_cmd $lab1 $f6] {} {} 0 {} "its top cell places subcells: flattened 1 subcell: core into one flat $inv" \
    ".mag, hierarchical" [lab_cmd $lab1 $f7] {} {} 0 {} "its top cell places subcells: flattened 1 subcell: core into one flat $inv" \
    "...gds, li1 spacing error" [lab_cmd $lab1 $f8] {} {} 1 {{Magic DRC (tap | cell | tap)} {KLayout DRC (tap | cell | tap)}} "picture: *layout.png (tap | cell | tap, * DRC error areas framed)"]
set jobs {}
foreach {name cmd set unset - - -} $class { lappend jobs [list $cmd $set $unset] }
set results [ox_exec_all $jobs]
set folders {}
foreach {name cmd set unset want_rc want_fails want_line} $class r $results {
    lassign $r rc out
    set dir [lab_folder $out]
    lappend folders $dir
    ox_test "lab class of 8 at once: $name: graded [expr {$want_rc ? "failing [join $want_fails {, }]" : "clean"}] in a folder of its own" {
        ox_expect {$rc == $want_rc} "exit $rc, not $want_rc: $out"
        ox_expect {[lab_failed $out] eq $want_fails} "failed {[lab_failed $out]}, not {$want_fails}: $out"
        ox_expect {[llength [lab_lines $out $want_line]]} "no line '$want_line': $out"
        ox_expect {$dir ne "" && [file isdirectory $dir]} "no run folder named: $out"
        ox_expect {[ox_read [file join $dir report.txt]] eq "[join [lrange [split $out \n] [lsearch [split $out \n] grading*] end] \n]\n"} \
            "report.txt is not what was printed from 'grading' on"
        format "%s: %s" [ox_rel $dir] [lindex [split $out \n] end]
    }
}
ox_test "lab class of 8 at once: 8 different new run folders, each named after its file" {
    ox_expect {[llength [lsort -unique $folders]] == 8 && "" ni $folders} "folders: $folders"
    set want {reference- reference.mag- inv.mag- inv.mag- _exec_touch_PWNED_.mag- semi_colon.gds- _.mag- _...gds-}
    foreach d $folders w $want {
        ox_expect {[string match $w* [file tail $d]]} "[file tail $d] does not start with $w"
    }
    join [lmap d $folders {file tail $d}] ", "
}
ox_test "lab class of 8 at once: inputs unchanged, earlier results kept, no command run from a name" {
    ox_expect {[lab_snapshot $cl] eq [lindex $before 0]} "something under [ox_rel $cl] changed"
    ox_expect {[lab_snapshot [file dirname $f3]] eq [lindex $before 1]} "[ox_rel [file dirname $f3]] changed"
    ox_expect {[file exists [file join $earlier report.txt]]} "the earlier result [ox_rel $earlier] was deleted"
    foreach d [concat [list $ox_root [pwd] $cl [file join $ox_root build labs 01_inv_1] $env(HOME)] $folders] {
        ox_expect {![file exists [file join $d PWNED]]} "a command in a file name ran: [file join $d PWNED]"
    }
    set n [llength [glob -nocomplain -directory [file join $ox_root build labs 01_inv_1] *]]
    format "%d folders in build/labs/01_inv_1, the inputs as they were" $n
}
ox_test "lab class of 8 at once: the li1 spacing error is named with its place and framed in layout.png" {
    set out [lindex $results 7 1]
    foreach tool {Magic KLayout} {
        set line [lindex [lab_lines $out "FAIL $tool DRC*"] 0]
        ox_expect {[regexp {\mli\.3 \(.*\) \d+ at \(-?[0-9.]+, -?[0-9.]+\)-\(-?[0-9.]+, -?[0-9.]+\)} $line]} "$tool line names no li.3 area: $line"
        ox_expect {[string match "*(um, in $inv's own coordinates)" $line]} "$tool line does not say its coordinates' frame: $line"
    }
    ox_expect {[regexp -line {^picture: .* (\d+) DRC error areas framed\)$} $out - n] && $n > 0} "no framed area in: $out"
    set png [file join [lindex $folders 7] layout.png]
    ox_expect {[file exists $png] && [string range [ox_read_bytes $png] 0 7] eq "\x89PNG\r\n\x1a\n"} "no PNG $png"
    format "%s DRC areas framed in %s" $n [ox_rel $png]
}

# ---------------------------------------------------------------- refused input (exit 2)
# Each refusal names the file and the problem, grades nothing and changes nothing. Inputs made here.
set bad [ox_scratch lab/refused]
set gds [ox_read_bytes [file join $cells $inv.gds]]
proc lab_bytes {name bytes} { set f [file join $::bad $name]; set h [open $f wb]; puts -nonewline $h $bytes; close $h; return $f }
# the GDS one record short: its last record, ENDLIB, is 4 bytes (before any zero padding)
set gds_noend $gds
while {[string range $gds_noend end-1 end] eq "\x00\x00"} { set gds_noend [string range $gds_noend 0 end-2] }
set gds_noend [string range $gds_noend 0 end-4]
file mkdir [file join $bad dir.mag]
exec mkfifo [file join $bad fifo.gds]
exec ln -s [file join $bad no-such-target.mag] [file join $bad dangling.mag]
lab_hier_mag $bad missing-sub core
file delete [file join $bad core.mag]
set magt [ox_read $good]
set refusals [list \
    "an empty file name" [list ""] "the layout's file name is empty*" \
    "two layouts" [list $good $good] "give one layout, not 2*" \
    "a missing file" [list [file join $bad no-such.gds]] "*no-such.gds: no such file*" \
    "a link to a missing file" [list [file join $bad dangling.mag]] "*dangling.mag: a link to*which does not exist*" \
    "a folder named dir.mag" [list [file join $bad dir.mag]] "*dir.mag: not a file (a directory)*" \
    "a fifo named fifo.gds" [list [file join $bad fifo.gds]] "*fifo.gds: not a file (a fifo)*" \
    "a file that is neither .mag nor .gds" [list [lab_bytes inv.txt $magt]] "*inv.txt: give a .mag or .gds layout*" \
    "a truncated .mag" [list [file join $cases oxrail__inv_1_truncated.mag]] "*oxrail__inv_1_truncated.mag: truncated (no '<< end >>' line)*" \
    "an empty .mag" [list [lab_bytes empty.mag ""]] "*empty.mag: empty file*" \
    "a .mag of another kit" [list [lab_bytes nokit.mag [regsub -line {^tech .*$} $magt "tech nokit"]]] "*nokit.mag: drawn for tech 'nokit'*" \
    "a .mag with a malformed line" [list [lab_bytes malformed.mag [regsub -line {^rect .*$} $magt "rect 1 2 x"]]] "*malformed.mag: Magic cannot read it*format error*" \
    "a .mag placing a subcell found nowhere" [list [file join $bad missing-sub.mag]] "*missing-sub.mag places subcell core, whose layout core.mag is neither beside it nor in the kit's cell libraries*" \
    "an empty .gds" [list [lab_bytes empty.gds ""]] "*empty.gds: empty file*" \
    "a text file named .gds" [list [lab_bytes text.gds $magt]] "*text.gds: not a GDSII stream*" \
    "a GDS cut in the middle of a record" [list [lab_bytes cut.gds [string range $gds 0 [expr {[string length $gds] / 2 + 1}]]]] "*cut.gds: not a readable GDS: Unexpected end-of-file*" \
    "a GDS one record short (no ENDLIB)" [list [lab_bytes noend.gds $gds_noend]] "*noend.gds: not a readable GDS: Unexpected end-of-file*" \
    "a GDS without the lab's cell" [list [file join $cells oxrail__nand2_1.gds]] "*oxrail__nand2_1.gds: no cell $inv in it (its cells: oxrail__nand2_1)*" \
    "a file named -h after --" [list -- -h] "-h: no such file"]
set snap [lab_snapshot $bad]
foreach {what args want} $refusals {
    ox_test "lab 01_inv_1: $what: refused (exit 2) naming it" {
        lassign [ox_exec [lab_cmd $lab1 {*}$args]] rc out
        ox_expect {$rc == 2} "exit $rc, not 2: $out"
        ox_expect {[llength [lab_lines $out "refused: $want"]] == 1} "no line 'refused: $want': $out"
        ox_expect {![llength [lab_lines $out PASS*]] && ![llength [lab_lines $out FAIL*]]} "graded: $out"
        ox_expect {![string match "*child process exited abnormally*" $out]} "Tcl's own exit message in: $out"
        lindex [lab_lines $out refused:*] 0
    }
}
ox_test "lab 01_inv_1: the refused inputs are unchanged" {
    ox_expect {[lab_snapshot $bad] eq $snap} "something under [ox_rel $bad] changed"
    format "%d entries as they were" [expr {[llength $snap] / 2}]
}
ox_test "lab 01_inv_1: -h prints the usage with every exit code (exit 0)" {
    lassign [ox_exec [lab_cmd $lab1 -h]] rc out
    ox_expect {$rc == 0} "exit $rc: $out"
    foreach c {0 1 2 3} { ox_expect {[llength [lab_lines $out "  $c  *"]] == 1} "no exit code $c in: $out" }
    ox_expect {[string match "usage: tclsh labs/01_inv_1/check.tcl*" $out]} "no usage line: $out"
    lindex [split $out \n] 0
}

# A tool that fails is named, with the reason its log gives, never by its interpreter alone
# ("python3 failed"): KLayout's reader on a truncated GDS, through the array builder of the DRC rows.
ox_test "lab: a failing KLayout read names the script and KLayout's reason" {
    set d [ox_scratch lab/tool]
    set f [file join $d cut.gds]
    set h [open $f wb]; puts -nonewline $h [string range $gds 0 999]; close $h
    set rc [catch {ox_run $d [file join $d array.log] $env(PYTHON_EXE) [file join $ox_root scripts gds_array.py] \
        [file join $d row.gds] row "R0 $inv" $f} msg]
    ox_expect {$rc} "gds_array.py read a truncated GDS"
    ox_expect {[string match "gds_array.py failed: gds_array: *cut.gds: Unexpected end-of-file*" $msg]} "not named with its reason: $msg"
    set msg
}
