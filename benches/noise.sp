* Ducaz input noise, phases held
.include static.spice

* The clocked circuit has no periodic noise analysis here, so each held
* phase is run as a .noise estimate and the worse is taken.
.control
alter @vsensp[acmag]=1
noise v(out) vsensp lin 1 1k 1k
let phase1 = inoise_spectrum
set phase1_value = "$&phase1"

alterparam phase=2
reset
alter @vsensp[acmag]=1
noise v(out) vsensp lin 1 1k 1k
let phase2 = inoise_spectrum

let phase1_nv_rthz = $phase1_value * 1e9
let phase2_nv_rthz = phase2 * 1e9
let input_nv_rthz = (phase1_nv_rthz + phase2_nv_rthz + abs(phase1_nv_rthz - phase2_nv_rthz)) / 2
print phase1_nv_rthz
print phase2_nv_rthz
print input_nv_rthz
.endc
.end
