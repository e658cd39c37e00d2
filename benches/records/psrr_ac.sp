* Ducaz supply rejection against frequency, phases held
.include ../static.spice

* The held phases freeze the auto-zero loops, so this small-signal estimate shows the
* loop's own rejection and not the clocked figure of the psrr bench.
.control
set wr_singlescale
alter @vvdd[acmag]=1
ac dec 10 100 1meg
let phase1_db = -db(v(out)/20)
meas ac phase1_13k_db find phase1_db at=13k
wrdata psrr_ac_phase1.txt phase1_db

alterparam phase=2
reset
alter @vvdd[acmag]=1
ac dec 10 100 1meg
let phase2_db = -db(v(out)/20)
meas ac phase2_13k_db find phase2_db at=13k
wrdata psrr_ac_phase2.txt phase2_db
.endc
.end
