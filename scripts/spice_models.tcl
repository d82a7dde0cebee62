# oxrail: the model include of every ngspice deck, and its fallback to the kit's full library.
# Sourced by scripts/oxrail.tcl (so every user of it has these procs).
#
# The kit's combined library (libs.tech/combined/sky130.lib.spice) loads every device of the process in
# each run (3 to 5 s). build/models/sky130_<section>.spice holds only what the kit's 1.8 V FETs need, taken
# from the kit's own files at build time (never committed): the section's .param lines, the parameter
# files the section includes, the options and parameters of models_global.spice, and from
# models_fet.spice the .subckt ... .ends blocks of the FETs held (sky130_fd_pr__nfet_01v8* and
# sky130_fd_pr__pfet_01v8*, every variant the kit defines there). It loads in a fraction of a second.
#
#   ox_spice_kit_lib                 -> the kit's combined sky130.lib.spice
#   ox_spice_models_include SECTION  -> build/models/sky130_<SECTION>.spice, written first when missing or
#                                       made from other files (a kit file or this script changed)
#   ox_spice_models_text SECTION     -> the include's text, from the kit's files
#   ox_spice_models_held FILE        -> the devices (lowercase .subckt names) a model include holds
#   ox_spice_deck_devices TEXT ?DIR? ?SKIP? -> the devices a deck instantiates that neither it nor the
#                                       netlists it includes define (lowercase), the files of SKIP not read
#   ox_spice_models_fit TEXT ?DIR?   -> the deck TEXT as it must run: its model include swapped for the
#                                       kit's full library (.lib, same section) when it instantiates a
#                                       device the include does not hold (a student's odd layout is still
#                                       simulated)
# (ox_spice_models of scripts/checks.tcl is another proc: the devices of a netlist, for LVS.)

# The FETs held: every nfet_01v8 / pfet_01v8 variant of models_fet.spice. The project's own devices
# (tech/template.tcl ox(nfet), ox(pfet)) and the plain pfet_01v8 of the labs' planted case must be among them.
set ::ox_spice_models_pattern {^sky130_fd_pr__[np]fet_01v8(_[a-z0-9]+)?$}
set ::ox_spice_models_needed [list $::ox(nfet) $::ox(pfet) sky130_fd_pr__pfet_01v8]
set ::ox_spice_models_script [file normalize [info script]]

proc ox_spice_kit_lib {} { return [file join [ox_kit] libs.tech combined sky130.lib.spice] }

proc ox_spice_models_file {section} {
    return [file join $::ox_root build models sky130_$section.spice]
}

# The statements of spice TEXT: a list of statements, each the list of its raw lines (the first and its
# "+" continuation lines). Comment and blank lines are dropped; a comment between a statement and its
# continuation does not end it (as in ngspice).
proc ox_spice_statements {text} {
    set out {}
    set cur {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+" && [llength $cur]} {
            lappend cur $line
            continue
        }
        if {[llength $cur]} { lappend out $cur }
        set cur [list $line]
    }
    if {[llength $cur]} { lappend out $cur }
    return $out
}

# The first word of statement ST (a list of raw lines), lowercase.
proc ox_spice_keyword {st} { return [string tolower [lindex [ox_spice_words [lindex $st 0]] 0]] }

# The body lines of section SECTION of the kit library LIB (between ".lib SECTION" and ".endl").
proc ox_spice_lib_section {lib section} {
    if {![file readable $lib]} { error "$lib: no such model library (the kit's combined sky130.lib.spice)" }
    set body {}
    set in 0
    foreach line [split [string map {"\r" ""} [ox_read $lib]] \n] {
        set w [string tolower [string trim $line]]
        if {!$in && [regexp {^\.lib\s+(\S+)$} $w - s] && $s eq [string tolower $section]} {
            set in 1
        } elseif {$in && [regexp {^\.endl\M} $w]} {
            return $body
        } elseif {$in} {
            lappend body $line
        }
    }
    error "$lib: no section '$section' (.lib $section ... .endl $section)"
}

# The plan of the include for SECTION: dict params (the section's .param lines), files (list of
# {role path}, role params, global or fet, in the section's order), left (the included files left out).
proc ox_spice_models_plan {section} {
    set lib [ox_spice_kit_lib]
    set plan [dict create params {} files {} left {}]
    foreach st [ox_spice_statements [join [ox_spice_lib_section $lib $section] \n]] {
        set kw [ox_spice_keyword $st]
        if {$kw eq ".param"} {
            dict lappend plan params {*}$st
        } elseif {$kw eq ".include"} {
            set p [string trim [lindex [ox_spice_words [lindex $st 0]] 1] {"'}]
            set path [file normalize [file join [file dirname $lib] $p]]
            set tail [file tail $path]
            if {[string match parameters_*.spice $tail]} {
                dict lappend plan files [list params $path]
            } elseif {$tail eq "models_global.spice"} {
                dict lappend plan files [list global $path]
            } elseif {$tail eq "models_fet.spice"} {
                dict lappend plan files [list fet $path]
            } else {
                dict lappend plan left $p
            }
        } else {
            error "$lib: section $section holds '[string trim [lindex $st 0]]': the model include knows only .param and .include there"
        }
    }
    foreach role {params global fet} what {"no parameters_*.spice" "no models_global.spice" "no models_fet.spice"} {
        if {[lsearch -index 0 [dict get $plan files] $role] < 0} {
            error "$lib: section $section includes $what: the model include cannot be made from it"
        }
    }
    return $plan
}

# The kit files (and this script) the include of SECTION is made from, with their sizes and times:
# the include's first lines, so that an include made from other files is made again.
proc ox_spice_models_stamp {section plan} {
    set t "* oxrail model include, section $section: made by scripts/spice_models.tcl from\n"
    foreach f [concat [list $::ox_spice_models_script [ox_spice_kit_lib]] [lmap x [dict get $plan files] {lindex $x 1}]] {
        if {![file readable $f]} { error "$f: no such file (the model include is made from it)" }
        append t "*   $f [file size $f] [file mtime $f]\n"
    }
    return $t
}

# A parameter file's statements (every one a .param; else an error naming the file).
proc ox_spice_models_params {file} {
    set t ""
    foreach st [ox_spice_statements [ox_read $file]] {
        if {[ox_spice_keyword $st] ne ".param"} {
            error "$file: '[string trim [lindex $st 0]]' is not a .param: the model include takes only parameters from it"
        }
        append t [join $st \n] \n
    }
    return $t
}

# models_global.spice's options and parameters (any other statement: an error naming the file).
proc ox_spice_models_global {file} {
    set t ""
    foreach st [ox_spice_statements [ox_read $file]] {
        if {[ox_spice_keyword $st] ni {.option .options .param}} {
            error "$file: '[string trim [lindex $st 0]]' is neither an option nor a parameter: the model include would lose it"
        }
        append t [join $st \n] \n
    }
    return $t
}

# The .subckt ... .ends blocks of models_fet.spice whose names match the held pattern: dict name -> text
# (raw lines, comments and all). Errors naming the file on a statement outside every block, a block without
# .ends, or a held block that instantiates another subcircuit (the include would not hold it).
proc ox_spice_models_fets {file} {
    set blocks [dict create]
    set name ""
    set lines {}
    set n 0
    foreach line [split [string map {"\r" ""} [ox_read $file]] \n] {
        incr n
        set t [string trim $line]
        if {$name eq ""} {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $t - name]} {
                set name [string tolower $name]
                set lines [list $line]
            } elseif {$t ne "" && [string index $t 0] ne "*"} {
                error "$file:$n: '$t' outside every .subckt: the model include would lose it"
            }
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\.subckt} $t]} { error "$file:$n: a .subckt inside $name" }
        if {[regexp -nocase {^\.ends\M} $t]} {
            if {[regexp $::ox_spice_models_pattern $name]} { dict set blocks $name [join $lines \n] }
            set name ""
        } elseif {[regexp $::ox_spice_models_pattern $name] && [regexp -nocase {^x} $t]} {
            error "$file:$n: $name instantiates another subcircuit ('$t'): the model include holds no other"
        }
    }
    if {$name ne ""} { error "$file: .subckt $name has no .ends" }
    return $blocks
}

# The text of the include of SECTION (kit files read here; errors name the file and the problem).
proc ox_spice_models_text {section} {
    set plan [ox_spice_models_plan $section]
    set t [ox_spice_models_stamp $section $plan]
    append t "* The kit's parameters, options and the models of its 1.8 V FETs only; a deck that instantiates\n"
    append t "* another device runs with the kit's full library (ox_spice_models_fit). Never edit: it is remade.\n"
    append t "* Left out: [join [dict get $plan left] { }]\n\n"
    append t "* section $section of [ox_rel [ox_spice_kit_lib]]\n"
    append t [join [dict get $plan params] \n] \n
    set held {}
    foreach f [dict get $plan files] {
        lassign $f role path
        append t "\n* $role: $path\n"
        switch $role {
            params { append t [ox_spice_models_params $path] }
            global { append t [ox_spice_models_global $path] }
            fet {
                set blocks [ox_spice_models_fets $path]
                foreach need $::ox_spice_models_needed {
                    if {![dict exists $blocks [string tolower $need]]} {
                        error "$path: no .subckt $need: the model include must hold it"
                    }
                }
                dict for {name text} $blocks {
                    append t $text \n
                    lappend held $name
                }
            }
        }
    }
    append t "\n* holds [join $held { }]\n"
    return $t
}

# Whether FILE begins with STAMP (the include was made from the same files).
proc ox_spice_models_current {file stamp} {
    if {![file readable $file]} { return 0 }
    set h [open $file]
    set head [read $h [string length $stamp]]
    close $h
    return [expr {$head eq $stamp}]
}

# Path of the include of SECTION, written first (a temporary file, then renamed: several processes may
# ask at once) when it is missing or was made from other files. Checked once a process a section.
proc ox_spice_models_include {section} {
    set out [ox_spice_models_file $section]
    if {[info exists ::ox_spice_models_ok($section)]} { return $out }
    set plan [ox_spice_models_plan $section]
    if {![ox_spice_models_current $out [ox_spice_models_stamp $section $plan]]} {
        file mkdir [file dirname $out]
        set tmp $out.[pid].[clock clicks].tmp
        ox_write $tmp [ox_spice_models_text $section]
        file rename -force $tmp $out
    }
    set ::ox_spice_models_ok($section) 1
    return $out
}

# ---------------------------------------------------------------------------------------------------
# Which devices a deck instantiates, and the fallback to the full library.
# ---------------------------------------------------------------------------------------------------

# The devices a model include FILE holds: its .subckt names, lowercase (read once a file version).
proc ox_spice_models_held {file} {
    set key [list $file [file size $file] [file mtime $file]]
    if {![info exists ::ox_spice_held($key)]} {
        set names {}
        foreach {- n} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} [ox_read $file]] {
            lappend names [string tolower $n]
        }
        set ::ox_spice_held($key) $names
    }
    return $::ox_spice_held($key)
}

# The words of spice LINE (split at white space; no Tcl list parsing: braces and quotes are text).
proc ox_spice_words {line} { return [regexp -all -inline {\S+} $line] }

# The names an element line of WORDS refers to, lowercase: a subcircuit call's subcircuit (the last word
# before the first name=value or params:), and any other element's sky130_fd_pr__ model names.
proc ox_spice_element_refs {words} {
    set words [lmap w $words {string tolower $w}]
    if {[string index [lindex $words 0] 0] eq "x"} {
        set pos {}
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0 || $w eq "params:"} break
            lappend pos $w
        }
        return [lrange $pos end end]
    }
    return [lsearch -all -inline -glob [lrange $words 1 end] sky130_fd_pr__*]
}

# Index of spice TEXT: dict top (names its top level refers to), subckts (name -> names it refers to),
# models (names of .model), includes (paths of .include and .lib files, relative ones against DIR).
# .control ... .endc blocks are commands, not elements: skipped.
proc ox_spice_index {text dir} {
    set top {}
    set subckts [dict create]
    set models {}
    set includes {}
    set stack {}
    set control 0
    foreach st [ox_spice_statements $text] {
        set words [ox_spice_words [join [lmap l $st {string trimleft [string trimleft $l] +}] " "]]
        set kw [string tolower [lindex $words 0]]
        if {$control} {
            if {$kw eq ".endc"} { set control 0 }
            continue
        }
        switch -glob -- $kw {
            .control { set control 1 }
            .subckt {
                set name [string tolower [lindex $words 1]]
                dict set subckts $name {}
                lappend stack $name
            }
            .ends { set stack [lrange $stack 0 end-1] }
            .model { lappend models [string tolower [lindex $words 1]] }
            .include - .inc - .lib {
                set p [string trim [lindex $words 1] {"'}]
                if {$p ne ""} { lappend includes [file normalize [file join $dir $p]] }
            }
            .* {}
            default {
                set refs [ox_spice_element_refs $words]
                if {[llength $stack]} {
                    dict lappend subckts [lindex $stack end] {*}$refs
                } else {
                    lappend top {*}$refs
                }
            }
        }
    }
    return [dict create top $top subckts $subckts models $models includes $includes]
}

# ox_spice_index of netlist FILE, read once a file version; an unreadable file gives an empty index
# (ngspice names it when it runs the deck).
proc ox_spice_file_index {file} {
    if {![file readable $file]} { return [dict create top {} subckts {} models {} includes {}] }
    set key [list $file [file size $file] [file mtime $file]]
    if {![info exists ::ox_spice_index_cache($key)]} {
        set ::ox_spice_index_cache($key) [ox_spice_index [ox_read $file] [file dirname $file]]
    }
    return $::ox_spice_index_cache($key)
}

# The devices deck TEXT instantiates that neither it nor the netlists it includes (recursively; files of
# SKIP not read) define, lowercase and sorted: followed from the deck's top level through the subcircuits
# it calls, so a library included whole (the kit's sky130_fd_sc_hd.spice) counts only for what is called.
proc ox_spice_deck_devices {text {dir .} {skip {}}} {
    set ix [ox_spice_index $text [file normalize $dir]]
    set defs [dict get $ix subckts]
    set models [dict get $ix models]
    set todo [dict get $ix includes]
    set seen [lmap f $skip {file normalize $f}]
    while {[llength $todo]} {
        set f [lindex $todo 0]
        set todo [lrange $todo 1 end]
        if {$f in $seen} continue
        lappend seen $f
        set fx [ox_spice_file_index $f]
        # the first definition of a name is the one ngspice keeps
        set defs [dict merge [dict get $fx subckts] $defs]
        lappend models {*}[dict get $fx models]
        lappend todo {*}[dict get $fx includes]
    }
    set out {}
    set queue [dict get $ix top]
    set done {}
    while {[llength $queue]} {
        set n [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[dict exists $done $n]} continue
        dict set done $n 1
        if {[dict exists $defs $n]} {
            lappend queue {*}[dict get $defs $n]
        } elseif {$n ni $models} {
            lappend out $n
        }
    }
    return [lsort -unique $out]
}

# The deck TEXT (run in folder DIR) as it must run: when it includes a model include of
# build/models/ and instantiates a device that include does not hold, the include line becomes the
# kit's full library (.lib, the same section) with a comment naming the devices; else TEXT unchanged.
proc ox_spice_models_fit {text {dir .}} {
    set re {(?n)^[ \t]*\.include[ \t]+"?([^"\n]*/models/sky130_([A-Za-z0-9_]+)\.spice)"?[ \t]*$}
    if {![regexp -indices $re $text span pspan sspan]} { return $text }
    set inc [string range $text {*}$pspan]
    set section [string range $text {*}$sspan]
    if {![file readable $inc]} { return $text }
    set held [ox_spice_models_held $inc]
    set missing [lmap d [ox_spice_deck_devices $text $dir [list $inc]] {expr {$d in $held ? [continue] : $d}}]
    if {![llength $missing]} { return $text }
    set lib "* oxrail: [join $missing { }] not held by [ox_rel $inc]: the kit's full library\n"
    append lib ".lib \"[ox_spice_kit_lib]\" $section"
    return [string replace $text {*}$span $lib]
}
