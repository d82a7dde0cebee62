# oxrail: split-rail Bennett-clocked adiabatic standard cells for SKY130.
#   make        build every cell, view and report (build/, reports/)
#   make test   rebuild from source and run every check (what CI runs)
#   make bless  copy the regenerated views over the committed ones (views/, tech/oxrail_site.lef)
TCLSH ?= tclsh
NPROC := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OMP_NUM_THREADS := 1

TOOLS := magic netgen xschem ngspice klayout iverilog openroad sta tclsh

.PHONY: tools all cells views lef lib verilog block reports test bless clean

all: tools cells views block reports

tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t (see README, Tools)"; exit 1; }; done
	@test -x "$$PYTHON_EXE" || { echo "PYTHON_EXE is not set to a Python with the klayout module"; exit 1; }

cells: tools
	$(TCLSH) scripts/build_cells.tcl

lef: cells
	$(TCLSH) scripts/write_lef.tcl build/views

lib: cells
	$(TCLSH) char/characterize.tcl -j $(NPROC) build/views

verilog: lib
	$(TCLSH) char/write_verilog.tcl build/views

views: lef lib verilog

block: views
	$(TCLSH) block/run_block.tcl build/block -report reports/block.md

reports: views block
	$(TCLSH) scripts/reports.tcl

test:
	$(TCLSH) tests/run.tcl

bless: views
	cp build/views/oxrail.lef build/views/oxrail__*.lib build/views/oxrail.v views/
	cp build/views/oxrail_site.lef tech/oxrail_site.lef

clean:
	rm -rf build
