two rc low-pass filters of 90 Hz and 10 Hz from power-up
* Run by gaiter::ngspice::run, this writes ready.txt beside it.
* The start time of 48 ms on the tran line trims the written run to its last 43 ms, 216 rows.
vin in 0 sin(0.5 0.05 100)
rfast in fast 1meg
cfast fast 0 1.768n ic=0
rslow in slow 1meg
cslow slow 0 15.92n ic=0

.control
tran 0.2m 91m 48m uic
set wr_singlescale
set wr_vecnames
wrdata ready.txt v(in) v(fast) v(slow)
.endc
.end
