* Ducaz input noise, phases held
.include static.spice

* The clocked circuit has no periodic noise analysis here, so each held
* phase is run as a .noise estimate and the worse is taken at 1 kHz. The sweep
* starts at 10 Hz with ten points a decade, so point 20 is 1 kHz, and each
* spectrum is written for the datasheet.
.control
set wr_singlescale
alter @vsensp[acmag]=1
noise v(out) vsensp dec 10 10 1meg
setplot noise1
let phase1_spectrum = inoise_spectrum*1e9
let phase1_nv_rthz = phase1_spectrum[20]
set phase1_value = "$&phase1_nv_rthz"
wrdata noise_phase1.txt phase1_spectrum

alterparam phase=2
reset
alter @vsensp[acmag]=1
noise v(out) vsensp dec 10 10 1meg
setplot noise3
let phase2_spectrum = inoise_spectrum*1e9
let phase2_nv_rthz = phase2_spectrum[20]
wrdata noise_phase2.txt phase2_spectrum

let phase1_nv_rthz = $phase1_value
let input_nv_rthz = (phase1_nv_rthz + phase2_nv_rthz + abs(phase1_nv_rthz - phase2_nv_rthz)) / 2
print phase1_nv_rthz
print phase2_nv_rthz
print input_nv_rthz
.endc
.end
