# oxrail: the count budget of one cell, judged by stage budget (tests/stage_budget.tcl): its ngspice
# runs and transient time points summed over every stage of `make test` (the ledgers in
# build/tests/ledger/; the runs that ran, a reused run costs nothing).
# Written by tests/calibrate_budget.tcl (the model is stated there); to re-calibrate from a whole
# measured run on 2 cores: tclsh tests/run.tcl > run.log; tclsh tests/calibrate_budget.tcl run.log
# Calibrated from run.log, 414 ngspice runs, 6 cells:
#   fit over the cells' 378 decks that ran: a = 0.000 s a run, b = 241.955 us a time point (rms 1.90 s)
#   fixed F = 469 s (stages kit spec block sta bennett gates models, and 13 s of ngspice on decks of no cell on 2 cores)
#   other time a cell o = 27.2 s (the other stages' wall less their ngspice on 2 cores, over 6 cells)
#   measured time points a run rho = 6184.2
#   roster: F + 19 x (o + (a runs + b points) / 2) = 3000 s <= target 3000 s
set ox_budget(roster) 19
set ox_budget(runs) 141
set ox_budget(work) 525643200
