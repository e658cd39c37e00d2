* Ducaz gain-20 loop stability
.include static.spice

.option method=gear
.control
ac dec 20 100 100meg
let loop = -v(stage)/v(out)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac ugf_phase1_hz when loop_db=0
meas ac pm_phase1_deg find margin when loop_db=0

* hold phase 2
alterparam phase=2
reset
ac dec 20 100 100meg
let loop = -v(stage)/v(out)
let loop_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac ugf_phase2_hz when loop_db=0
meas ac pm_phase2_deg find margin when loop_db=0
.endc
.end
