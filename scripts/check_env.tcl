#!/usr/bin/env tclsh
# Check that this machine can build and test oxrail: the kit, every tool on PATH, PYTHON_EXE and the
# project's path (scripts/oxrail.tcl: ox_env_ready). Names each problem and exits 3, else prints
# what it found; HOME's note when the tools' settings go to build/home.
#   tclsh scripts/check_env.tcl
source [file join [file dirname [info script]] oxrail.tcl]
ox_env_ready $ox_tools(all)
puts "environment: kit [ox_kit], tools on PATH ([join $ox_tools(all) { }]), PYTHON_EXE $env(PYTHON_EXE)"
