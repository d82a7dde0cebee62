# Lab 5 reference layout: oxrail__cinv_1, the Bennett-clocked conditional inverter x1, Y = A ^ C,
# double height (5 sites, 12.24 um: two rows, two phase pairs).
# Level 1 (lower row, PC1/NC1): inverters A -> AN and C -> CN.
# Level 2 (upper row, PC2/NC2, the lower row's mirror image): inverters AN -> AP (= A) and
# A -> AM (= !A), and a transmission-gate mux Y = C ? AM : AP (the TG to AP: nfet gate CN, pfet
# gate C; the TG to AM: nfet gate C, pfet gate CN). Pull-ups pfet_01v8_hvt, pull-downs nfet_01v8,
# L 0.15 throughout; bodies: n-well VDD, p-wells VSS.
# Run by scripts/build_cell.tcl inside Magic; writes oxrail__cinv_1.mag in the current folder.
#
# Sizes, and why: every pfet W 1.0, every nfet W 0.65, lab 1's inverter. The four inverters are
# lab 1's inverter (its devices and its rows' heights, mirrored in the upper row): a drawn, checked
# and characterised starting point (its figures beside the kit's inv_1 are in
# reports/characterisation.md); the cell's own delays and energy come from char/. The TG devices
# stand in their rows' diffusion strips (one pfet strip and one nfet strip a row, which keeps the
# cell at 5 sites), so they take the rows' widths: each TG is an nfet 0.65 beside a pfet 1.0, as
# each inverter is.
#
# Floorplan (x in columns of ox_fetrow, diffusion 0.135 in from the left edge, 0.195 from the right):
# - Upper row, one diffusion strip each for the pfets and the nfets, nine columns c g c g c g c g c:
#     pfets  PC2 | AN | AP | C  | Y | CN | AM | A | PC2
#     nfets  NC2 | AN | AP | CN | Y | C  | AM | A | NC2
#   the fewest columns that hold the 4 level-2 devices of each type in one strip: 1.97 um of
#   diffusion, 2.24 with the margins to the side edges, so 5 sites (2.30; 4 are 1.84). The
#   outer contacts tie to the PC2 and NC2 stripes; AP, Y and AM join their pfet and nfet contacts
#   by met1 columns (mcons on the contacts), which leaves li1 between the rows free for the
#   crossing of C and CN: C's poly runs from the pfet gate (column 4) up, across to column 6 and
#   into the nfet gate; CN runs from its pfet gate (column 6) to a poly contact, over C's poly on
#   li1, to a poly contact on its nfet gate (column 4).
# - Lower row, one strip each, five columns under the upper row's first five:
#     AN | A | PC1 (NC1) | C | CN
#   sources shared in the middle and tied to the PC1 and NC1 stripes; AN and CN are li1 columns
#   from the nfet drain up past the pfet drain, across the middle VDD rail's row (under the rail,
#   li1), to poly contacts on the upper row's AN gate (column 2) and CN pfet gate (column 6). C's
#   lower gate poly runs straight up (column 4) across the middle into the upper pfet row.
# - A: one poly line from below the lower nfet row, up the right (column 8) through the middle and
#   both upper rows; at its bottom it turns left under the lower row to the lower A gate
#   (column 2). Between the lower rows A's gate steps left, under AN's li1, to clear C's contact.
# - Pins on li1 on the pin grid: A (1.61, 2.89) on a poly contact of A's right-hand line, C
#   (0.69, 2.89) on C's poly contact, Y on the upper pfet row's middle contact column (1.15, 7.31 .. 7.99).

set wp 1.0    ;# every pfet
set wn 0.65   ;# every nfet

set w [ox_begin oxrail__cinv_1 5 2]
set H $ox(height_dbl)
set k [expr {$oxr(licon) / 2.0}]

# rows: the lower ones as lab 1's inverter, the upper ones their mirror images about the middle
set yn0 1.36;  set yn1 [expr {$yn0 + $wn}]           ;# lower nfets
set yp0 3.90;  set yp1 [expr {$yp0 + $wp}]           ;# lower pfets (n-well from 3.40)
set yq0 [expr {$H - $yp1}]; set yq1 [expr {$H - $yp0}]   ;# upper pfets (n-well to 8.84)
set ym0 [expr {$H - $yn1}]; set ym1 [expr {$H - $yn0}]   ;# upper nfets

set nl [ox_fetrow n 0.135 $yn0 $wn {c g c g c} 0.04]
set pl [ox_fetrow p 0.135 $yp0 $wp {c g c g c} 0.04]
set pu [ox_fetrow p 0.135 $yq0 $wp {c g c g c g c g c} 0.04]
set nu [ox_fetrow n 0.135 $ym0 $wn {c g c g c g c g c} 0.04]
ox_row_implant n $yn0 $wn
ox_row_implant p $yp0 $wp
ox_row_implant p $yq0 $wp
ox_row_implant n $ym0 $wn
# column edges, 1..9 left to right (odd: contacts, even: gates)
set i 0
foreach col $pu { incr i; lassign $col - x1($i) x2($i); set xc($i) [expr {($x1($i) + $x2($i)) / 2.0}] }
set ext $oxr(poly_ext)

# ---- clock ties: sources to the stripes
ox_clk_tie $x1(3) $x2(3) 0.70 [expr {$yn1 + 0.04}] $ox(nc1_y)
ox_clk_tie $x1(3) $x2(3) [expr {$yp0 - 0.08}] 5.42 $ox(pc1_y)
foreach c {1 9} {
    ox_clk_tie $x1($c) $x2($c) [expr {$H - 5.42}] [expr {$yq1 + 0.08}] $ox(pc2_y)
    ox_clk_tie $x1($c) $x2($c) [expr {$ym0 - 0.04}] [expr {$H - 0.70}] $ox(nc2_y)
}

# ---- a poly contact: licon centred (xc, yc), poly enclosing it 0.05 in x and 0.08 in y
proc cinv_polycont {xc yc} {
    global oxr
    set h [expr {$oxr(licon) / 2.0}]
    ox_rect poly [expr {$xc - $h - 0.05}] [expr {$yc - $h - 0.08}] [expr {$xc + $h + 0.05}] [expr {$yc + $h + 0.08}]
    ox_rect pc [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]
}

# ---- level 1 outputs AN (column 1) and CN (column 5): li1 from the nfet drain up past the pfet
# drain, under the VDD rail, to poly contacts on the upper row's AN gate (column 2) and CN pfet
# gate (column 6), 0.25 above the PC1 tie's li1 (5.42)
set yx [expr {5.42 + 0.25 + 0.08 + $k}]                    ;# those contacts' centre
set yx0 [expr {$yx - $k - 0.08}]; set yx1 [expr {$yx + $k + 0.08}]
ox_rect locali $x1(1) [expr {$yn0 - 0.08}] $x2(1) $yx1
ox_rect locali $x1(1) $yx0 [expr {$xc(2) + $k}] $yx1
ox_rect locali $x1(5) [expr {$yn0 - 0.08}] $x2(5) $yx1
ox_rect locali $x1(5) $yx0 [expr {$xc(6) + $k}] $yx1
cinv_polycont $xc(2) $yx
cinv_polycont $xc(6) $yx
ox_rect poly $x1(2) $yx0 $x2(2) [expr {$yq0 - $ext}]       ;# AN up to the upper pfet gate
ox_rect poly $x1(6) $yx0 $x2(6) [expr {$yq0 - $ext}]       ;# CN up to the upper pfet gate

# ---- C: lower gate (column 4) straight up into the upper pfet gate; contact and pin left of it
ox_rect poly $x1(4) [expr {$yn1 + $ext}] $x2(4) [expr {$yp0 - $ext}]
ox_rect poly $x1(4) [expr {$yp1 + $ext}] $x2(4) [expr {$yq0 - $ext}]
set yc 2.89
cinv_polycont $xc(3) $yc
ox_rect poly $xc(3) [expr {$yc - $k - 0.08}] $x2(4) [expr {$yc + $k + 0.08}]
set cpad [list $x1(3) [expr {$yc - $k - 0.115}] $x2(3) [expr {$yc + $k + 0.115}]]
ox_rect locali {*}$cpad

# ---- A: the lower gate (column 2) steps left between the lower rows, under AN's li1, 0.21
# clear of C's contact poly
set cp0 [expr {$yc - $k - 0.08}]; set cp1 [expr {$yc + $k + 0.08}]
set ja [expr {$x1(1) + 0.02}]                               ;# stepped line x1 (0.195)
set jb [expr {$ja + $oxr(poly_w)}]
ox_rect poly $x1(2) [expr {$yn1 + $ext}] $x2(2) [expr {$cp0 - 0.21}]
ox_rect poly $ja [expr {$cp0 - 0.21 - 0.15}] $x2(2) [expr {$cp0 - 0.21}]
ox_rect poly $ja [expr {$cp0 - 0.21 - 0.15}] $jb [expr {$cp1 + 0.21 + 0.15}]
ox_rect poly $ja [expr {$cp1 + 0.21}] $x2(2) [expr {$cp1 + 0.21 + 0.15}]
ox_rect poly $x1(2) [expr {$cp1 + 0.21}] $x2(2) [expr {$yp0 - $ext}]
# ... and from below the lower nfet row: a bar under the row to column 8, and column 8 straight
# up through the middle and both upper rows
set yb0 0.45; set yb1 [expr {$yb0 + $oxr(poly_w)}]
ox_rect poly $x1(2) $yb0 $x2(2) [expr {$yn0 - $ext}]
ox_rect poly $x1(2) $yb0 $x2(8) $yb1
ox_rect poly $x1(8) $yb0 $x2(8) [expr {$yq0 - $ext}]
ox_rect poly $x1(8) [expr {$yq1 + $ext}] $x2(8) [expr {$ym0 - $ext}]
# A's contact and pin on column 8 between the lower rows
cinv_polycont $xc(8) $yc
set apad [list [expr {$xc(8) - $k - 0.155}] $cp0 [expr {$xc(8) + $k}] $cp1]
ox_rect locali {*}$apad

# ---- AN: column 2 straight from the upper pfet gate into the upper nfet gate
ox_rect poly $x1(2) [expr {$yq1 + $ext}] $x2(2) [expr {$ym0 - $ext}]

# ---- the C/CN crossing between the upper rows
# CN: a poly contact on its pfet gate's extension (column 6), 0.17 of li1 clear of the pfet drain
# columns' li1 (0.08 past the row), li1 up and left over C's poly, a poly contact on its nfet
# gate's extension (column 4)
set ycn1 [expr {$yq1 + 0.08 + 0.17 + 0.08 + $k}]
ox_rect poly $x1(6) [expr {$yq1 + $ext}] $x2(6) [expr {$ycn1 + $k + 0.08}]
cinv_polycont $xc(6) $ycn1
# C: column 4 up from its pfet gate, a bar 0.21 above CN's lower contact poly to column 6, and
# column 6 up into its nfet gate
set ych0 [expr {$ycn1 + $k + 0.08 + 0.21}]; set ych1 [expr {$ych0 + $oxr(poly_w)}]
ox_rect poly $x1(4) [expr {$yq1 + $ext}] $x2(4) $ych1
ox_rect poly $x1(4) $ych0 $x2(6) $ych1
ox_rect poly $x1(6) $ych0 $x2(6) [expr {$ym0 - $ext}]
set ycn2 [expr {$ych1 + 0.21 + 0.08 + $k}]
cinv_polycont $xc(4) $ycn2
ox_rect poly $x1(4) [expr {$ycn2 - $k - 0.08}] $x2(4) [expr {$ym0 - $ext}]
ox_rect locali [expr {$xc(6) - $k}] [expr {$ycn1 - $k - 0.08}] [expr {$xc(6) + $k}] [expr {$ycn2 + $k + 0.08}]
ox_rect locali [expr {$xc(4) - $k}] [expr {$ycn2 - $k - 0.08}] [expr {$xc(6) + $k}] [expr {$ycn2 + $k + 0.08}]
if {$ycn2 + $k + 0.08 + 0.17 > $ym0 - 0.08 + 1e-9} { error "CN's upper contact li1 is closer than 0.17 to the nfet drains' li1" }

# ---- AP, Y, AM (columns 3, 5, 7): li1 on the pfet and nfet contacts, 0.08 past the rows; an
# mcon on each (on the pfet side at the top of the contact, which leaves Y's pin below it free of
# met1 and the label on plain li1), and a met1 column between them
set ymp [expr {$yq1 - 0.06 - $k}]; set ymn [expr {($ym0 + $ym1) / 2.0}]
foreach c {3 5 7} {
    ox_rect locali $x1($c) [expr {$yq0 - 0.08}] $x2($c) [expr {$yq1 + 0.08}]
    ox_rect locali $x1($c) [expr {$ym0 - 0.08}] $x2($c) [expr {$ym1 + 0.08}]
    foreach ym [list $ymp $ymn] { ox_rect viali [expr {$xc($c) - $k}] [expr {$ym - $k}] [expr {$xc($c) + $k}] [expr {$ym + $k}] }
    ox_rect metal1 [expr {$xc($c) - $k - 0.03}] [expr {$ymp - $k - 0.06}] [expr {$xc($c) + $k + 0.03}] [expr {$ymn + $k + 0.06}]
}
# Y's pin: the pfet side's li1 column up to 0.11 below its mcon (pin grid rows 7.31 .. 7.99)
set ypin [list $x1(5) [expr {$yq0 - 0.08}] $x2(5) [expr {$ymp - $k - 0.11}]]

# names of the internal nets in the extraction (as the schematic's): AN, CN on their li1
# columns, AP and AM on their upper pfet contacts' li1
foreach {name x y} [list AN $xc(1) 3.0 CN $xc(5) 3.0 AP $xc(3) 7.5 AM $xc(7) 7.5] {
    box values [ox_um [expr {$x - 0.05}]] [ox_um [expr {$y - 0.05}]] [ox_um [expr {$x + 0.05}]] [ox_um [expr {$y + 0.05}]]
    label $name FreeSans 0.1um 0 0 0 c locali
}
select clear

ox_port A 1 locali {*}$apad input signal
ox_port C 2 locali {*}$cpad input signal
ox_port Y 3 locali {*}$ypin output signal
ox_template_ports 4
ox_end CORE
