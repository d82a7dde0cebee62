#!/usr/bin/env tclsh
# Lab 3 check: grades a layout of oxrail__nor2_1.
#   tclsh labs/03_nor2_1/check.tcl [-h | --help] [--] [LAYOUT.mag | LAYOUT.gds]
# Without a layout it grades the lab's reference layout (oxrail__nor2_1.tcl).
# One line per check: template and pins, Magic DRC, KLayout DRC, LVS,
# extracted simulation tt and ss; results in build/labs/03_nor2_1/<file name>-<date>-<time>-<pid>/.
# Exit codes: 0 every check passed; 1 a check failed; 2 the layout was refused (nothing graded);
# 3 this machine cannot grade (kit, tools, PYTHON_EXE). -h prints the usage with them.
set labdir [file dirname [file normalize [info script]]]
source [file join $labdir .. .. scripts lab_check.tcl]
ox_lab_check oxrail__nor2_1 $labdir $argv
