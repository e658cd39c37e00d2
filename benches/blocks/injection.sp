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
.include build/xschem/ducaz_phase_driver.spice
.include ../../spice/ducaz_core.spice
.param vdd=3.3 vddd=1.2 period=4u edge=2n cycles=16 release=10u nout_wire=3f
.csparam nout_wire={nout_wire}

.csparam period={period}
.csparam seqgap={seqgap}
.csparam edge={edge}
.csparam cycles={cycles}
.csparam release={release}
.csparam vdd={vdd}

* supplies
vvdd vdd_src 0 {vdd}
vvddd vddd_src 0 {vddd}

* Ramp the loop's supplies from zero over the first microsecond, as the core's
* offset bench does. With the phase driver in the loop the operating point at
* full supply fails, and at zero it always converges.
bvdd vdd_ramp 0 v=v(vdd_src)*min(time/1u, 1)
bvddd vddd_ramp 0 v=v(vddd_src)*min(time/1u, 1)
rvdd vdd_ramp vdd 1
rvddd vddd_ramp vddd 1
cdecvdd vdd 0 100p
cdecvddd vddd 0 100p

* hold the sense inputs at 0 V
vsensp sensp_src 0 0
vsensn sensn_src 0 0

* Hold phi1 and RST until release, as the sequencer does, then run the phases.
.param start={release}
.include ../core_loop.spice
.include ../core_phases_driver.spice

* Copies of both amplifiers with their own bias give gm, alpha and the null
* output's capacitance at the corner. They run on the unramped supply, and their
* input and output levels are set to the loop's INN and MOUT after the transient.
xbiascopy vdd_src 0 vdd_src 0 vbpc vcpc vcnc vbnc vazc bias_okc ducaz_bias
vcmcopy cm_copy 0 dc 0
vmoutcopy mout_level 0 dc 0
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

* Add a copy of the gain network with its pins grounded, for the source
* impedance that the input switches' charge sees at INP and at INN.
vnetsensp sensp_copy 0 0
vnetsensn sensn_copy 0 0
vnetref ref_copy 0 0
vnetout out_copy 0 0
iznetp 0 inp_copy dc 0 ac 0
iznetn 0 inn_copy dc 0 ac 0
xnetcopy sensp_copy sensn_copy ref_copy inp_copy inn_copy out_copy 0 ducaz_gain_network

.option method=gear reltol=1e-5
.save v(inp) v(inn) v(out) v(ref) v(sensp) v(sensn) v(vaz) v(xcore.np) v(xcore.nout)
+ v(xcore.cn1) v(xcore.cn2) v(xcore.cm1) v(xcore.cm2) i(vnout) i(vmout) i(vhold) v(mout)
+ v(phi1) v(phi2) i(vsense_inp) i(vsense_inn) v(inp_copy) v(inn_copy)
.control
* Results are kept in shell variables, because each analysis makes a new plot and hides the vectors of the last.
let stop = release + cycles*period + 20e-9
set stop = "$&stop"
let dt = 10e-9
set dt = "$&dt"

tran 1n $stop 0 $dt
let cn_pair = v(xcore.cn1) - v(xcore.cn2)
let cm_pair = v(xcore.cm1) - v(xcore.cm2)
let amp_input = v(inp) - v(inn)
let out_ref = v(out) - v(ref)
let sense_input = v(sensp) - v(sensn)
let inp_current = i(vsense_inp)
let inn_current = i(vsense_inn)

* find the edges of the last cycle
* The clock rises at first and falls at clock_fall on the VDDD side, and each
* switch of the other phase closes once its line has passed a tenth of VDD.
let first = release + (cycles - 1)*period
let previous = first - period
let clock_fall = first + period/2
let clock_rise = first + period
let low = 0.1*vdd
let mid = 0.5*vdd
* The null integrates the kick that its own input switch gives it onto the hold
* node it has just joined, for about 200 ns, so a step is read that late.
let settle = 200e-9
let phi2_start = 1e30
meas tran phi2_start when v(phi2)=$&low rise=1 from=$&clock_fall
let phi2_mid = 1e30
meas tran phi2_mid when v(phi2)=$&mid rise=1 from=$&clock_fall
let phi1_start = 1e30
meas tran phi1_start when v(phi1)=$&low rise=1 from=$&first
let phi1_mid = 1e30
meas tran phi1_mid when v(phi1)=$&mid rise=1 from=$&first
let phi1_end = 1e30
meas tran phi1_end when v(phi1)=$&low fall=1 from=$&clock_fall
let phi2_end = 1e30
meas tran phi2_end when v(phi2)=$&low fall=1 from=$&previous
let vaz_level = 1e30
meas tran vaz_level avg v(vaz) from=$&first to=$&clock_rise
set checked = ( phi2_start phi2_mid phi1_start phi1_mid phi1_end phi2_end vaz_level )
let missing = vaz_level gt 1e29
if missing
  echo "Error: the measure vaz_level found nothing"
  quit 1
end

* Take the hold nodes against VAZ's level, because a measure keeps seven digits
* and the steps are a few hundred microvolts on 1.1 V.
let vcn1 = v(xcore.cn1) - vaz_level
let vcn2 = v(xcore.cn2) - vaz_level
let vcm1 = v(xcore.cm1) - vaz_level
let vcm2 = v(xcore.cm2) - vaz_level

* Sample each hold node at the quiet points around both edges. The driver moves
* its first line about 5 ns after a clock edge, and the B lines lead their phase,
* so an edge is taken from the clock edge to settle after its phase's midpoint.
let at_first = first
let at_phase1 = phi1_mid + settle
let at_fall = clock_fall
let at_phase2 = phi2_mid + settle
let at_rise = clock_rise
foreach node cn1 cn2 cm1 cm2
  foreach point first phase1 fall phase2 rise
    set name = "{$node}_at_{$point}"
    set point_time = "at_{$point}"
    let t_point = $point_time
    let $name = 1e30
    meas tran $name find v$node at=$&t_point
    set checked = ( $checked $name )
  end
end

* Time the gain-20 loop from its recovery after the edge into phase 1, where the
* main amplifier holds its correction and the loop alone settles.
let step = 300e-9
foreach k 1 2 3
  let t_point = first + 200e-9 + $k*step
  let recovery$k = 1e30
  meas tran recovery$k find amp_input at=$&t_point
  set checked = ( $checked recovery$k )
end

* take the pair levels just before each pair opens
let cn_level = 1e30
meas tran cn_level find cn_pair at=$&clock_fall
let cm_level = 1e30
meas tran cm_level find cm_pair at=$&first
set checked = ( $checked cn_level cm_level )

* average the amplifier input, the output error and the input currents over two periods
let in_prev = 1e30
meas tran in_prev avg amp_input from=$&previous to=$&first
let in_last = 1e30
meas tran in_last avg amp_input from=$&first to=$&clock_rise
let t = previous + period/2
let in_phi1_prev = 1e30
meas tran in_phi1_prev avg amp_input from=$&previous to=$&t
let in_phi2_prev = 1e30
meas tran in_phi2_prev avg amp_input from=$&t to=$&first
let in_phi1_last = 1e30
meas tran in_phi1_last avg amp_input from=$&first to=$&clock_fall
let in_phi2_last = 1e30
meas tran in_phi2_last avg amp_input from=$&clock_fall to=$&clock_rise
let out_error = 1e30
meas tran out_error avg out_ref from=$&previous to=$&clock_rise
let sense = 1e30
meas tran sense avg sense_input from=$&previous to=$&clock_rise
let inp_avg = 1e30
meas tran inp_avg avg inp_current from=$&previous to=$&clock_rise
let inn_avg = 1e30
meas tran inn_avg avg inn_current from=$&previous to=$&clock_rise
let inp_phase1 = 1e30
meas tran inp_phase1 avg inp_current from=$&first to=$&clock_fall
let inp_phase2 = 1e30
meas tran inp_phase2 avg inp_current from=$&clock_fall to=$&clock_rise
let inn_phase1 = 1e30
meas tran inn_phase1 avg inn_current from=$&first to=$&clock_fall
let inn_phase2 = 1e30
meas tran inn_phase2 avg inn_current from=$&clock_fall to=$&clock_rise
set checked = ( $checked in_prev in_last in_phi1_prev in_phi2_prev in_phi1_last in_phi2_last out_error sense inp_avg inn_avg )
set checked = ( $checked inp_phase1 inp_phase2 inn_phase1 inn_phase2 )

* Every measure starts at 1e30, and ngspice leaves a failed one at its old
* value, so stop on any measure that still holds it.
foreach name $checked
  let missing = $name gt 1e29
  if missing
    echo "Error: the measure $name found nothing"
    quit 1
  end
end

* keep the waveforms for inspection
wrdata core_loop.txt amp_input vcn1 vcn2 vcm1 vcm2 out_ref

* set the copies to the loop's levels at the end of the run
let inn_level = 1e30
meas tran inn_level avg v(inn) from=$&previous to=$&clock_rise
let mout_level = 1e30
meas tran mout_level avg v(mout) from=$&previous to=$&clock_rise
foreach name inn_level mout_level
  let missing = $name gt 1e29
  if missing
    echo "Error: the measure $name found nothing"
    quit 1
  end
end
alter vcmcopy dc = $&inn_level
alter vmoutcopy dc = $&mout_level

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

* measure the network's source impedance at each input
alter iznetp acmag = 1
ac lin 1 10 10
let result = real(v(inp_copy))
set z_inp = "$&result"
alter iznetp acmag = 0
alter iznetn acmag = 1
ac lin 1 10 10
let result = real(v(inn_copy))
set z_inn = "$&result"
alter iznetn acmag = 0

* Shift the whole INP side of each copy's primary pair by 5 mV, for the change
* of its raw offset. That side is NP on the null and INN on the main.
op
foreach copy xmaincopy xnullcopy
  foreach unit xminpa xminpb xminpc xminpd
    set device = "@n.{$copy}.{$unit}.nsg13_hv_pmos[delvto]"
    let shifted = $device + 5e-3
    alter $device = $&shifted
  end
end
op
let result = i(vmout)
set main_shifted = "$&result"
let result = i(vnout)
set null_shifted = "$&result"
foreach copy xmaincopy xnullcopy
  foreach unit xminpa xminpb xminpc xminpd
    set device = "@n.{$copy}.{$unit}.nsg13_hv_pmos[delvto]"
    let shifted = $device - 5e-3
    alter $device = $&shifted
  end
end


* return to the transient's measures
setplot tran1

* compute the block figures
let gm_null = abs($gm_null)
let alpha_n = gm_null/abs($gm_null_aux)
let alpha_m = abs($gm_main)/abs($gm_main_aux)
let hold_c = $hold_c + 15e-15
let refer = -21/20
let gm_null_us = gm_null*1e6
let hold_pf = hold_c*1e12
let gain_null = gm_null/$gout_null
let cp_node_ff = $nout_c*1e15
let cp_devices_ff = cp_node_ff - nout_wire*1e15
let z_inp_kohm = $z_inp/1e3
let z_inn_kohm = $z_inn/1e3
let main_offset_uv = $main_current/(-$gm_main)*1e6
let null_offset_uv = $null_current/$gm_null*1e6
let main_shift_uv = ($main_shifted - $main_current)/(-$gm_main)*1e6
let null_shift_uv = ($null_shifted - $null_current)/$gm_null*1e6

* compute the single-ended steps, the pair pedestals and the levels
* Each pair's switches close at one edge and open at the other. A step is the
* change across its edge, and a hold change the drift while the node is held.
let cn1_close_uv = (cn1_at_phase1 - cn1_at_first)*1e6
let cn2_close_uv = (cn2_at_phase1 - cn2_at_first)*1e6
let cn1_open_uv = (cn1_at_phase2 - cn1_at_fall)*1e6
let cn2_open_uv = (cn2_at_phase2 - cn2_at_fall)*1e6
let cn1_hold_uv = (cn1_at_rise - cn1_at_phase2)*1e6
let cn2_hold_uv = (cn2_at_rise - cn2_at_phase2)*1e6
let cm1_open_uv = (cm1_at_phase1 - cm1_at_first)*1e6
let cm2_open_uv = (cm2_at_phase1 - cm2_at_first)*1e6
let cm1_close_uv = (cm1_at_phase2 - cm1_at_fall)*1e6
let cm2_close_uv = (cm2_at_phase2 - cm2_at_fall)*1e6
let cm1_hold_uv = (cm1_at_fall - cm1_at_phase1)*1e6
let cm2_hold_uv = (cm2_at_fall - cm2_at_phase1)*1e6
set steps = ( cn1_open_uv cn1_close_uv cn1_hold_uv cn2_open_uv cn2_close_uv cn2_hold_uv )
set steps = ( $steps cm1_open_uv cm1_close_uv cm1_hold_uv cm2_open_uv cm2_close_uv cm2_hold_uv )
let cn_pedestal_uv = cn1_open_uv - cn2_open_uv
let cm_pedestal_uv = cm1_open_uv - cm2_open_uv
let cn_level_uv = cn_level*1e6
let cm_level_uv = cm_level*1e6
let inp_charge_fc = inp_avg*period*1e15
let inn_charge_fc = inn_avg*period*1e15
let inp_phase1_fc = inp_phase1*period/2*1e15
let inp_phase2_fc = inp_phase2*period/2*1e15
let inn_phase1_fc = inn_phase1*period/2*1e15
let inn_phase2_fc = inn_phase2*period/2*1e15
let gap12 = phi2_start - phi1_end
let gap21 = phi1_start - phi2_end
let nonoverlap_ns = (gap12*(gap12 lt gap21) + gap21*(gap12 ge gap21))*1e9

* refer the bench's own error to the pins
let ratio = (recovery3 - recovery2)/(recovery2 - recovery1)
let bad_ratio = (ratio le 0) or (ratio ge 1)
if bad_ratio
  echo "Error: the loop's recovery in phase 1 is not a decay (ratio $&ratio)"
  quit 1
end
let loop_time_ns = step/ln(1/ratio)*1e9
let step_time_ns = (phi1_mid + settle - first)*1e9

let bench_amplifier_uv = refer*(in_prev + in_last)/2*1e6
let bench_residual_uv = (out_error - 20*sense)/20*1e6
let bench_phi1_uv = refer*(in_phi1_prev + in_phi1_last)/2*1e6
let bench_phi2_uv = refer*(in_phi2_prev + in_phi2_last)/2*1e6
let bench_cycle_change_uv = refer*(in_last - in_prev)*1e6

* print the figures
set figures = ( gm_null_us alpha_n alpha_m hold_pf gain_null cp_node_ff cp_devices_ff z_inp_kohm z_inn_kohm )
set figures = ( $figures main_offset_uv null_offset_uv main_shift_uv null_shift_uv $steps )
set figures = ( $figures cn_pedestal_uv cm_pedestal_uv cn_level_uv cm_level_uv inp_charge_fc inn_charge_fc nonoverlap_ns )
set figures = ( $figures inp_phase1_fc inp_phase2_fc inn_phase1_fc inn_phase2_fc loop_time_ns step_time_ns )
set figures = ( $figures bench_amplifier_uv bench_residual_uv bench_phi1_uv bench_phi2_uv bench_cycle_change_uv )
foreach name $figures
  let value = $name
  echo "$name = $&value"
end
.endc
.end
