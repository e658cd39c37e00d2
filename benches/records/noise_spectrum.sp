* Ducaz input noise spectrum, phases held
.include ../static.spice

.control
set wr_singlescale
alter @vsensp[acmag]=1
* The sweep starts at 10 Hz with ten points a decade, so point 20 is 1 kHz.
noise v(out) vsensp dec 10 10 1meg
setplot noise1
let phase1_nv_rthz = inoise_spectrum*1e9
let phase1_1k_nv_rthz = phase1_nv_rthz[20]
print phase1_1k_nv_rthz
wrdata noise_phase1.txt phase1_nv_rthz

alterparam phase=2
reset
alter @vsensp[acmag]=1
noise v(out) vsensp dec 10 10 1meg
setplot noise3
let phase2_nv_rthz = inoise_spectrum*1e9
let phase2_1k_nv_rthz = phase2_nv_rthz[20]
print phase2_1k_nv_rthz
wrdata noise_phase2.txt phase2_nv_rthz
.endc
.end
