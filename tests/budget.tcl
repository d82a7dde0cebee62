# oxrail: the count budget of one cell, judged by stage budget (tests/stage_budget.tcl): its ngspice
# work (transient time points x circuit equations) summed over every stage of `make test` (the
# ledgers in build/tests/ledger/; the runs that ran, a reused run costs nothing).
# Written by tests/calibrate_budget.tcl (the model is stated there); to re-calibrate from a whole
# measured run on 2 cores: tclsh tests/run.tcl > run.log; tclsh tests/calibrate_budget.tcl run.log
# Calibrated from ci5.log, 432 ngspice runs, 6 cells:
#   fit over the cells' 396 decks that ran: b = 0.9875 us a unit of work (rms 2.40 s)
#   fixed F = 958 s (stages kit spec block sta bennett gates models, and 42 s of ngspice on decks of no cell on 2 cores)
#   other time a cell o = 45.5 s (the other stages' wall less their ngspice on 2 cores, over 6 cells)
#   roster: F + 19 x (o + b work / 2) = 3000 s <= target 3000 s
set ox_budget(roster) 19
set ox_budget(work) 125583374
