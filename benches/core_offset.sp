* Ducaz core residual offset
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.include build/xschem/ducaz_switch.spice
.include build/xschem/ducaz_output_stage.spice
.include build/xschem/ducaz_gain_network.spice
.include ../spice/ducaz_core.spice
.param vdd=3.3 period=4u gap=8n edge=2n release=10u

* supplies
vvdd vdd_src 0 {vdd}

* Ramp the supply from zero over the first microsecond, as the macro fixture does,
* so the operating point is solved at zero and the rppd strings stay in range.
bvdd vdd_ramp 0 v=v(vdd_src)*min(time/1u, 1)
rvdd vdd_ramp vdd 1
cdecvdd vdd 0 100p

* input at 0 V differential, common mode moved from 0 to 0.3 V between the windows
vsensp sensp_src 0 pwl(0 0 78u 0 83u 0.3)
vsensn sensn_src 0 pwl(0 0 78u 0 83u 0.3)

* Hold phi1 and RST until release, as the sequencer does, then run the phases.
.param start={release}
.include core_loop.spice
.include core_phases_bench.spice

.option method=gear reltol=1e-4 trtol=1
.tran 20n 128.1u 0 20n
.save v(out) v(ref) v(sensp) v(sensn) v(inp) v(inn)
.control
run
wrdata core_offset.txt v(out)-v(ref) v(sensp)-v(sensn) v(inp)-v(inn)
.endc
.end
