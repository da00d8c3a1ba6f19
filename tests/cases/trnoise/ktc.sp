* kT/C of 1 Megohm into 100 fF
* The resistor is noiseless in transient, so the trnoise source stands for its thermal noise there, and .noise sees the resistor's own noise.
.option gmin=1e-18
* ngspice-45 takes this seed but still gives a new trnoise sequence on each run.
.option seed=5
.temp 27
vthermal in 0 dc 0 ac 1 THERMAL_SOURCE
rseries in out 1meg
cout out 0 100f
.control
set wr_vecnames
set wr_singlescale

* Sample every 5 RC after 20 RC of settling
tran 500n 502u 2u
linearize v(out)
wrdata ktc_tran.txt v(out)

* Run again with the source off
alter @vthermal[trnoise] = [ 0 0 0 0 ]
tran 500n 52u 2u
linearize v(out)
wrdata ktc_quiet.txt v(out)

* Integrate from 1 Hz to 100 GHz, past the 1.6 MHz corner
noise v(out) vthermal dec 20 1 100g
print onoise_total > ktc_noise.txt
.endc
.end
