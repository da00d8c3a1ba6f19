* Shot noise integrated on 1 fF
* The source carries noise only, because the mean current adds nothing to the variance of the window charges.
.option gmin=1e-18
* ngspice-45 takes this seed but still gives a new trnoise sequence on each run.
.option seed=11
ishot 0 pd dc 0 SHOT_SOURCE
cpd pd 0 1f
* RC of 10 s holds the DC level of the node over the 0.2 s run
rhold pd 0 1e16
.control
set wr_vecnames
set wr_singlescale
tran 100u 200m
linearize v(pd)
let charge = 1e-15 * v(pd)
wrdata shot.txt charge
.endc
.end
