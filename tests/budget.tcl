# provisional: calibrated from the next measured run
set ox_budget(roster) 19
set ox_budget(work) 200000000
