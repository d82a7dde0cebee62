# oxrail: the LEF reader of the checks (template and pins, LEF pins, the cell areas of the reports).
# Every statement of the file is read against the grammar below; a statement it does not take (an
# unknown keyword, a RECT that is not four numbers, a number with a letter in it, a block without its
# END) is refused, naming the file, the line and the statement: a line left unread is never a pass.
#
#   ox_lef_parse TEXT SRC  -> the blocks of LEF TEXT, as ox_lef_block returns them (SRC names it in errors)
#   ox_lef_macro LEF CELL  -> dict class site symmetry size pins of MACRO CELL in file LEF; pins: name ->
#                             list of {layer x1 y1 x2 y2}, the RECTs of every PORT of the pin
#   ox_lef_macro_of ITEMS SRC CELL -> the same of MACRO CELL among parsed ITEMS

# A LEF number, as it stands in a statement.
set ::ox_lef_num {-?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)}

# The grammar: for each block kind, the blocks it opens (keyword -> {kind, 1 when a name follows}), the
# statements it takes (keyword -> {form of the words between the keyword and ";", what they must be};
# @ in a form stands for a number) and the word after its END (NAME: the block's own name).
set ::ox_lef_grammar {
    file {
        blocks {MACRO {macro 1} SITE {site 1} UNITS {units 0}}
        statements {
            VERSION              {{^@$} "a number"}
            BUSBITCHARS          {{^"..?"$} "two characters in quotes"}
            DIVIDERCHAR          {{^".?"$} "a character in quotes"}
            NOWIREEXTENSIONATPIN {{^(ON|OFF)$} "ON or OFF"}
            NAMESCASESENSITIVE   {{^(ON|OFF)$} "ON or OFF"}
        }
        end LIBRARY
    }
    units {
        blocks {}
        statements { DATABASE {{^MICRONS @$} "MICRONS and a number"} }
        end UNITS
    }
    site {
        blocks {}
        statements {
            CLASS    {{^(CORE|PAD)$} "CORE or PAD"}
            SYMMETRY {{^(X|Y|R90)( (X|Y|R90))*$} "X, Y or R90"}
            SIZE     {{^@ BY @$} "a width BY a height"}
        }
        end NAME
    }
    macro {
        blocks {PIN {pin 1} OBS {shapes 0}}
        statements {
            CLASS    {{^(COVER|RING|BLOCK|PAD|CORE|ENDCAP)( [A-Z_]+)?$} "a macro class and its subclass"}
            FOREIGN  {{^\S+( @ @( [NSEW]|F[NSEW])?)?$} "a cell name, and its offset"}
            ORIGIN   {{^@ @$} "two numbers"}
            SIZE     {{^@ BY @$} "a width BY a height"}
            SYMMETRY {{^(X|Y|R90)( (X|Y|R90))*$} "X, Y or R90"}
            SITE     {{^\S+$} "a site name"}
            SOURCE   {{^(USER|GENERATE|BLOCK)$} "USER, GENERATE or BLOCK"}
            PROPERTY {{^\S+ \S.*$} "a name and a value"}
        }
        end NAME
    }
    pin {
        blocks {PORT {shapes 0}}
        statements {
            DIRECTION       {{^(INPUT|OUTPUT|OUTPUT TRISTATE|INOUT|FEEDTHRU)$} "INPUT, OUTPUT, INOUT or FEEDTHRU"}
            USE             {{^(SIGNAL|ANALOG|POWER|GROUND|CLOCK)$} "SIGNAL, ANALOG, POWER, GROUND or CLOCK"}
            SHAPE           {{^(ABUTMENT|RING|FEEDTHRU)$} "ABUTMENT, RING or FEEDTHRU"}
            ANTENNAGATEAREA {{^@( LAYER \S+)?$} "an area, and its layer"}
            ANTENNADIFFAREA {{^@( LAYER \S+)?$} "an area, and its layer"}
        }
        end NAME
    }
    shapes {
        blocks {}
        statements {
            CLASS {{^(NONE|CORE|BUMP)$} "NONE, CORE or BUMP"}
            LAYER {{^\S+$} "a layer name"}
            RECT  {{^@ @ @ @$} "four numbers, x1 y1 x2 y2"}
        }
        end ""
    }
}

# The words of TEXT, each with its line: {word line word line ...}; a "#" word starts a comment.
proc ox_lef_words {text} {
    set out {}
    set n 0
    foreach line [split [string map {"\r" ""} $text] \n] {
        incr n
        foreach w [regexp -all -inline {"[^"]*"|[^\s"]+} $line] {
            if {[string index $w 0] eq "#"} break
            lappend out $w $n
        }
    }
    return $out
}

# A statement's words, as a LEF file shows them, for a message (at most ten).
proc ox_lef_shown {words} {
    set more [expr {[llength $words] > 10 ? " ..." : ""}]
    return "'[join [lrange $words 0 9] { }]$more'"
}

# Read the block of kind KIND (ox_lef_grammar) named NAME, opened by WHAT on line LINE, from the words
# W (ox_lef_words) from index I on (both variables of the caller; I is left after the block's END).
# Returns its items in order: {statement KEYWORD WORDS LINE} and {block KEYWORD NAME LINE ITEMS}.
# SRC names the text in errors.
proc ox_lef_block {src kind name what line wv iv} {
    upvar 1 $wv w $iv i
    set g [dict get $::ox_lef_grammar $kind]
    set end [expr {[dict get $g end] eq "NAME" ? $name : [dict get $g end]}]
    set items {}
    while {$i < [llength $w]} {
        lassign [lrange $w $i $i+1] kw ln
        incr i 2
        if {$kw eq "END"} {
            set got [expr {$end eq "" ? "" : [lindex $w $i]}]
            if {$got ne $end} {
                error "$src line $ln: $what (line $line) ends with 'END $got', not 'END $end'"
            }
            if {$end ne ""} { incr i 2 }
            return $items
        }
        if {[dict exists $g blocks $kw]} {
            lassign [dict get $g blocks $kw] sub named
            set bname ""
            if {$named} {
                set bname [lindex $w $i]
                if {$bname eq "" || [lindex $w $i+1] != $ln || $bname eq ";"} {
                    error "$src line $ln: $kw without a name"
                }
                incr i 2
            }
            set label [string trim "$kw $bname"]
            if {$kind ne "file"} { append label " of $what" }
            lappend items [list block $kw $bname $ln [ox_lef_block $src $sub $bname $label $ln w i]]
            continue
        }
        if {![dict exists $g statements $kw]} {
            error "$src line $ln: $what takes no '$kw' (this reader takes [join [concat [dict keys [dict get $g statements]] [dict keys [dict get $g blocks]] END] {, }] there)"
        }
        set words {}
        while {1} {
            if {$i >= [llength $w]} {
                error "$src line $ln: [ox_lef_shown [concat $kw $words]] has no ';': cut short"
            }
            lassign [lrange $w $i $i+1] x last
            incr i 2
            if {$x eq ";"} break
            lappend words $x
        }
        lassign [dict get $g statements $kw] form want
        if {![regexp [string map [list @ $::ox_lef_num] $form] [join $words " "]]} {
            set runs [expr {$last != $ln ? " (it runs on to the ';' on line $last)" : ""}]
            error "$src line $ln: [ox_lef_shown [concat $kw $words {;}]] is no $kw of a LEF: $kw takes $want$runs"
        }
        lappend items [list statement $kw $words $ln]
    }
    if {$kind ne "file"} { error "$src: $what (line $line) has no [string trim "END $end"]: cut short" }
    return $items
}

# The blocks and statements of LEF TEXT (ox_lef_block); errors naming SRC and the line of anything it
# cannot read, and anything after END LIBRARY.
proc ox_lef_parse {text src} {
    set w [ox_lef_words $text]
    set i 0
    set items [ox_lef_block $src file "" "the file" 1 w i]
    if {$i < [llength $w]} {
        error "$src line [lindex $w $i+1]: [ox_lef_shown [list [lindex $w $i]]] after END LIBRARY"
    }
    return $items
}

# The RECTs of one PORT or OBS, whose items are BODY, as {layer x1 y1 x2 y2}, each on the LAYER before
# it. WHAT names the PIN or OBS in errors, SRC the file.
proc ox_lef_shapes {src what body} {
    set rects {}
    set layer ""
    foreach st $body {
        lassign $st - k words l
        if {$k eq "LAYER"} { set layer [lindex $words 0]; continue }
        if {$k ne "RECT"} continue
        if {$layer eq ""} { error "$src line $l: a RECT of $what before any LAYER" }
        lappend rects [concat $layer $words]
    }
    return $rects
}

# MACRO CELL among the ITEMS of a LEF (ox_lef_parse) read from SRC: dict class site symmetry size pins
# (see the top of this file). Errors naming SRC when there is no such MACRO or it says a thing twice.
proc ox_lef_macro_of {items src cell} {
    set m [lsearch -inline -exact -index 2 [lsearch -all -inline -exact -index 1 $items MACRO] $cell]
    if {$m eq ""} { error "$src: no MACRO $cell" }
    set d [dict create class "" site "" symmetry "" size {} pins {}]
    set said {}
    foreach it [lindex $m 4] {
        lassign $it - kw words ln body
        set one [expr {$kw eq "PIN" ? "PIN $words" : $kw}]
        if {$one in $said && $kw ni {OBS PROPERTY}} { error "$src line $ln: a second $one in MACRO $cell" }
        lappend said $one
        switch -- $kw {
            CLASS - SITE - SYMMETRY { dict set d [string tolower $kw] [join $words " "] }
            SIZE { dict set d size [list [lindex $words 0] [lindex $words 2]] }
            PIN  {
                set rects {}
                foreach port [lsearch -all -inline -exact -index 1 $body PORT] {
                    lappend rects {*}[ox_lef_shapes $src "PIN $words" [lindex $port 4]]
                }
                dict set d pins $words $rects
            }
            OBS  { ox_lef_shapes $src "OBS of MACRO $cell" $body }
        }
    }
    return $d
}

# MACRO CELL of file LEF (ox_lef_macro_of); errors naming LEF when it is missing or holds a line the
# reader cannot take.
proc ox_lef_macro {lef cell} {
    if {![file readable $lef]} { error "$lef: no such LEF" }
    ox_lef_macro_of [ox_lef_parse [ox_read $lef] $lef] $lef $cell
}
