# oxrail: split-rail Bennett-clocked adiabatic standard cells for SKY130.
#   make        build every cell, view, report and picture (build/, reports/)
#   make test   rebuild from source and run every check (what CI runs)
#   make bless  copy the regenerated views over the committed ones (views/, tech/oxrail_site.lef)
TCLSH ?= tclsh
NPROC := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export OMP_NUM_THREADS := 1

.PHONY: tools all cells views lef lib verilog block reports pictures test bless clean

all: tools cells views block reports pictures

# the Debian packages the run uses (installed when missing), then the kit, the tools, PYTHON_EXE
tools:
	@sh scripts/debian_packages.sh
	@$(TCLSH) scripts/check_env.tcl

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

# each lab cell's layout and its Bennett energy vs ramp (reports/characterisation.md) -> build/pictures/
pictures: cells
	$(TCLSH) scripts/pictures.tcl

test: tools
	$(TCLSH) tests/run.tcl

bless: views
	cp build/views/oxrail.lef build/views/oxrail__*.lib build/views/oxrail.v views/
	cp build/views/oxrail_site.lef tech/oxrail_site.lef

clean:
	rm -rf build
