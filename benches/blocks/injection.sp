* Switch injection in the auto-zero core
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.include build/xschem/ducaz_switch.spice
.include build/xschem/ducaz_output_stage.spice
.include build/xschem/ducaz_gain_network.spice
.include ../../spice/ducaz_core.spice
.param vdd=3.3 period=4u gap=8n edge=2n cycles=16 release=1u nout_wire=3f
.csparam nout_wire={nout_wire}

.csparam period={period}
.csparam gap={gap}
.csparam cycles={cycles}
.csparam vdd={vdd}

* supplies
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
cdecvdd vdd 0 100p

* hold the sense inputs at 0 V
vsensp sensp_src 0 0
vsensn sensn_src 0 0

* Start in phi1 with RST held until release.
.param start=0
.include ../core_loop.spice

* Copies of both amplifiers with their own bias give gm, alpha and the null
* output's capacitance at the corner. They follow INN and MOUT through bench
* buffers, so they load no node of the core.
xbiascopy vdd_src 0 en enb vbpc vcpc vcnc vbnc vazc bias_okc ducaz_bias
einn cm_copy 0 inn 0 1
emout mout_level 0 mout 0 1
vnp np_copy cm_copy dc 0 ac 0
vna na_copy vazc dc 0 ac 0
xnullcopy vdd_src 0 np_copy cm_copy na_copy vazc nout_copy vbpc vcpc vcnc vbnc ducaz_ota_null
vnout nout_copy vazc dc 0 ac 0
xs3copy nout_copy cn1_copy 0 vdd_src vdd_src 0 ducaz_switch
xs5copy nout_copy cm1_copy 0 vdd_src vdd_src 0 ducaz_switch
vcn1copy cn1_copy vazc 0
vcm1copy cm1_copy vazc 0
xwnoutcopy nout_copy 0 cparasitic C={nout_wire}
vmp mp_copy cm_copy dc 0 ac 0
vma ma_copy vazc dc 0 ac 0
xmaincopy vdd_src 0 mp_copy cm_copy ma_copy vazc mout_copy vbpc vcpc vcnc vbnc ducaz_ota_main
vmout mout_copy mout_level 0

* add a hold capacitor replica for its value at the corner
vhold hold_copy 0 dc 0 ac 0
xholdcopy hold_copy 0 cap_cmim w=63.2u l=63.2u m=1

.option method=gear reltol=1e-5
.save v(inp) v(inn) v(out) v(ref) v(sensp) v(sensn) v(vaz) v(xcore.np) v(xcore.nout)
+ v(xcore.cn1) v(xcore.cn2) v(xcore.cm1) v(xcore.cm2) i(vnout) i(vmout) i(vhold) v(mout)
.control
* Results are kept in shell variables, because each analysis makes a new plot and hides the vectors of the last.
let stop = cycles*period + 20e-9
set stop = "$&stop"
let dt = 10e-9
set dt = "$&dt"
set period = "$&period"
set gap = "$&gap"
set cycles = "$&cycles"

* measure the gains and the capacitances
op
let result = i(vnout)
set null_current = "$&result"
let result = i(vmout)
set main_current = "$&result"
alter vnp acmag = 1
alter vmp acmag = 1
ac lin 1 10 10
let result = real(i(vnout))
set gm_null = "$&result"
let result = -real(i(vmout))
set gm_main = "$&result"
alter vnp acmag = 0
alter vmp acmag = 0
alter vna acmag = 1
alter vma acmag = 1
ac lin 1 10 10
let result = real(i(vnout))
set gm_null_aux = "$&result"
let result = -real(i(vmout))
set gm_main_aux = "$&result"
alter vna acmag = 0
alter vma acmag = 0
alter vhold acmag = 1
ac lin 1 1meg 1meg
let result = -imag(i(vhold))/(2*pi*1e6)
set hold_c = "$&result"
alter vhold acmag = 0
alter vnout acmag = 1
ac lin 1 1meg 1meg
let result = -imag(i(vnout))/(2*pi*1e6)
set nout_c = "$&result"
ac lin 1 10 10
let result = -real(i(vnout))
set gout_null = "$&result"
alter vnout acmag = 0

* Shift one primary input device of each copy by 5 mV, for the change of its raw
* offset. XMINPA takes the INP side, which is NP on the null and INN on the main.
op
let original = @n.xmaincopy.xminpa.nsg13_hv_pmos[delvto]
let shifted = original + 5e-3
alter @n.xmaincopy.xminpa.nsg13_hv_pmos[delvto] = $&shifted
let original = @n.xnullcopy.xminpa.nsg13_hv_pmos[delvto]
let shifted = original + 5e-3
alter @n.xnullcopy.xminpa.nsg13_hv_pmos[delvto] = $&shifted
op
let result = i(vmout)
set main_shifted = "$&result"
let result = i(vnout)
set null_shifted = "$&result"
let shifted = @n.xmaincopy.xminpa.nsg13_hv_pmos[delvto] - 5e-3
alter @n.xmaincopy.xminpa.nsg13_hv_pmos[delvto] = $&shifted
let shifted = @n.xnullcopy.xminpa.nsg13_hv_pmos[delvto] - 5e-3
alter @n.xnullcopy.xminpa.nsg13_hv_pmos[delvto] = $&shifted

tran 1n $stop 0 $dt
let cn_pair = v(xcore.cn1) - v(xcore.cn2)
let cm_pair = v(xcore.cm1) - v(xcore.cm2)
let null_input = v(xcore.np) - v(inn)
let nout_cn1 = v(xcore.nout) - v(xcore.cn1)
let nout_cm1 = v(xcore.nout) - v(xcore.cm1)
let amp_input = v(inp) - v(inn)
let out_ref = v(out) - v(ref)
let sense_input = v(sensp) - v(sensn)

* find the edges of the last cycle
let first = (cycles - 1)*period
let s2_close = first
let s2_open = first + period/2 - gap
let s1_close = first + period/2
let s1_open = first + period - gap
let s2_next = first + period
let before = 2e-9
let open_window = gap - before
let close_window = 100e-9
let shared = 5e-9

* measure the hold pairs across the opening edges
let t = s2_open - before
let cn_before = 1e30
meas tran cn_before find cn_pair at=$&t
let t = s2_open + open_window
let cn_after = 1e30
meas tran cn_after find cn_pair at=$&t
let t = s2_next - before
let cn_held = 1e30
meas tran cn_held find cn_pair at=$&t
let t = s1_open - before
let cm_before = 1e30
meas tran cm_before find cm_pair at=$&t
let t = s1_open + open_window
let cm_after = 1e30
meas tran cm_after find cm_pair at=$&t

* measure the null input at each S1 and S2 edge
set checked = ( cn_before cn_after cn_held cm_before cm_after )
foreach edge s2_close s1_close s2_open s1_open
  let t = $edge - before
  let t_end = t + close_window
  if $edge = s2_open
    let t_end = t + gap
  end
  if $edge = s1_open
    let t_end = t + gap
  end
  set kstart = "{$edge}_start"
  set kend = "{$edge}_end"
  set khigh = "{$edge}_high"
  set klow = "{$edge}_low"
  let $kstart = 1e30
  meas tran $kstart find null_input at=$&t
  let $kend = 1e30
  meas tran $kend find null_input at=$&t_end
  let $khigh = 1e30
  meas tran $khigh max null_input from=$&t to=$&t_end
  let $klow = 1e30
  meas tran $klow min null_input from=$&t to=$&t_end
  set checked = ( $checked $kstart $kend $khigh $klow )
end

* measure the null output against the hold node it joins, and the pair step
let t = s2_close - before
let nout_phi1 = 1e30
meas tran nout_phi1 find nout_cn1 at=$&t
let cn_close_before = 1e30
meas tran cn_close_before find cn_pair at=$&t
let t = s2_close + shared
let cn_close_after = 1e30
meas tran cn_close_after find cn_pair at=$&t
let t = s1_close - before
let nout_phi2 = 1e30
meas tran nout_phi2 find nout_cm1 at=$&t
let cm_close_before = 1e30
meas tran cm_close_before find cm_pair at=$&t
let t = s1_close + shared
let cm_close_after = 1e30
meas tran cm_close_after find cm_pair at=$&t

* measure the null output swing while it floats
let t = s1_open - before
let nout_open2 = 1e30
meas tran nout_open2 find v(xcore.nout) at=$&t
let t = s2_next - before
let nout_gap2 = 1e30
meas tran nout_gap2 find v(xcore.nout) at=$&t
let t = s2_open - before
let nout_open1 = 1e30
meas tran nout_open1 find v(xcore.nout) at=$&t
let t = s1_close - before
let nout_gap1 = 1e30
meas tran nout_gap1 find v(xcore.nout) at=$&t
set checked = ( $checked nout_phi1 cn_close_before cn_close_after nout_phi2 cm_close_before cm_close_after )
set checked = ( $checked nout_open2 nout_gap2 nout_open1 nout_gap1 )

* average the amplifier input and the output error
let t = first - period
let in_prev = 1e30
meas tran in_prev avg amp_input from=$&t to=$&first
let in_last = 1e30
meas tran in_last avg amp_input from=$&first to=$&s2_next
let in_phi1 = 1e30
meas tran in_phi1 avg amp_input from=$&first to=$&s1_close
let in_phi2 = 1e30
meas tran in_phi2 avg amp_input from=$&s1_close to=$&s2_next
let out_error = 1e30
meas tran out_error avg out_ref from=$&t to=$&s2_next
let sense = 1e30
meas tran sense avg sense_input from=$&t to=$&s2_next
set checked = ( $checked in_prev in_last in_phi1 in_phi2 out_error sense )

* Every measure starts at 1e30, and ngspice leaves a failed one at its old
* value, so stop on any measure that still holds it.
foreach name $checked
  let missing = $name gt 1e29
  if missing
    echo "Error: the measure $name found nothing"
    quit 1
  end
end

* refer the core's input to the pins through the noise gain
let gm_null = abs($gm_null)
let alpha_n = gm_null/abs($gm_null_aux)
let alpha_m = abs($gm_main)/abs($gm_main_aux)
let hold_c = $hold_c + 15e-15
let refer = -21/20
let half = period/2

* compute the pedestals
let cn_pedestal_uv = (cn_after - cn_before)*1e6
let cm_pedestal_uv = (cm_after - cm_before)*1e6
let cn_droop_uv = (cn_held - cn_after)*1e6
let cn_input_uv = refer*cn_pedestal_uv/alpha_n
let cm_input_uv = -refer*cm_pedestal_uv/alpha_m

* take the larger swing either way as the kick's peak
foreach edge s2_close s2_open s1_close s1_open
  set kstart = "{$edge}_start"
  set kend = "{$edge}_end"
  set khigh = "{$edge}_high"
  set klow = "{$edge}_low"
  set kpeak = "{$edge}_kick_peak_mv"
  set kstep = "{$edge}_kick_step_mv"
  let rise = $khigh - $kstart
  let fall = $klow - $kstart
  let $kpeak = (rise*(rise ge -fall) + fall*(rise lt -fall))*1e3
  let $kstep = ($kend - $kstart)*1e3
end

* compute the charge sharing at the closing edges
let dv_phi1_mv = nout_phi1*1e3
let dv_phi2_mv = nout_phi2*1e3
let step_phi1 = cn_close_after - cn_close_before
let step_phi2 = cm_close_after - cm_close_before
let cp_phi1_ff = hold_c*step_phi1/(nout_phi1 - step_phi1)*1e15
let cp_phi2_ff = hold_c*step_phi2/(nout_phi2 - step_phi2)*1e15
let gap_swing_phi1_mv = (nout_gap2 - nout_open2)*1e3
let gap_swing_phi2_mv = (nout_gap1 - nout_open1)*1e3
let share_phi1_uv = cp_phi1_ff*1e-15*nout_phi1/(gm_null*half)*1e6
let share_phi2_uv = cp_phi2_ff*1e-15*nout_phi2/(gm_null*half)*1e6
let cp_mean = (cp_phi1_ff + cp_phi2_ff)/2*1e-15
let dv_mean = (abs(nout_phi1) + abs(nout_phi2))/2
let cp_node_ff = $nout_c*1e15
let cp_devices_ff = cp_node_ff - nout_wire*1e15
let charge_sharing_uv = 2*cp_node_ff*1e-15*dv_mean/(gm_null*half)*1e6
let charge_sharing_moved_uv = 2*cp_mean*dv_mean/(gm_null*half)*1e6

* Weight the Cm pedestal and the phi2 charge by one half. The main loop holds
* the pedestal through phi1 only, and the null returns the charge in phi2 only,
* while a charge left on Cn1 acts like a Cn pedestal for the whole period.
let systematic_uv = cn_input_uv + cm_input_uv/2 + refer*share_phi1_uv - refer*share_phi2_uv/2

* compare with the error measured in this bench
let bench_amplifier_uv = refer*(in_prev + in_last)/2*1e6
let bench_residual_uv = (out_error - 20*sense)/20*1e6
let bench_phi1_uv = refer*in_phi1*1e6
let bench_phi2_uv = refer*in_phi2*1e6
let bench_cycle_change_uv = refer*(in_last - in_prev)*1e6
let gm_null_us = gm_null*1e6
let hold_pf = hold_c*1e12

* compute the null gain and the raw offsets of the copies, each referred to its INP side
let gain_null = gm_null/$gout_null
let main_offset_uv = $main_current/(-$gm_main)*1e6
let null_offset_uv = $null_current/$gm_null*1e6
let main_shift_uv = ($main_shifted - $main_current)/(-$gm_main)*1e6
let null_shift_uv = ($null_shifted - $null_current)/$gm_null*1e6
let cm_level_uv = cm_before*1e6
let cn_level_uv = cn_before*1e6
let cm_close_step_uv = step_phi2*1e6
let cn_close_step_uv = step_phi1*1e6

* print the figures
set figures = ( gm_null_us alpha_n alpha_m hold_pf cn_pedestal_uv cm_pedestal_uv cn_droop_uv cn_input_uv cm_input_uv )
foreach edge s2_close s2_open s1_close s1_open
  set kpeak = "{$edge}_kick_peak_mv"
  set kstep = "{$edge}_kick_step_mv"
  set figures = ( $figures $kpeak $kstep )
end
set figures = ( $figures dv_phi1_mv dv_phi2_mv gap_swing_phi1_mv gap_swing_phi2_mv cp_node_ff cp_devices_ff cp_phi1_ff cp_phi2_ff )
set figures = ( $figures share_phi1_uv share_phi2_uv charge_sharing_uv charge_sharing_moved_uv systematic_uv )
set figures = ( $figures bench_amplifier_uv bench_residual_uv bench_phi1_uv bench_phi2_uv bench_cycle_change_uv )
set figures = ( $figures gain_null main_offset_uv null_offset_uv main_shift_uv null_shift_uv cm_level_uv cn_level_uv )
set figures = ( $figures cm_close_step_uv cn_close_step_uv )
foreach name $figures
  let value = $name
  echo "$name = $&value"
end
.endc
.end
