* Ducaz gain-20 loop stability
.include static.spice

* add a current probe at the break
ibreak 0 out dc 0 ac 0

.option method=gear

* Factor with KLU, as the macro benches do. The noise deck keeps Sparse 1.3,
* because ngspice runs no noise analysis under KLU.
.option klu
.save v(out) v(stage) i(vbreak)
.control
set num_threads=1

* Hold OUT at 0.3, 1.5 and 2.5 V in turn (levels 03, 15, 25), because the
* output stage's gm and the Miller pole move with the output level. The input
* levels go through shell variables, since each analysis starts a new plot.
set worst_phase1 = 999
set worst_phase2 = 999

foreach phase 1 2
 foreach level 03 15 25
  echo "stability: phase {$phase} held, OUT at level {$level}"
  alterparam phase=$phase
  reset
  let vin = ($level/10 - 0.5)/20
  let vin_step = vin + 0.001
  set vin = "$&vin"
  set vin_step = "$&vin_step"
  alter @vsensp[dc] = $vin
  alter @vsensp[pulse] = [ $vin $vin 2u 100n 100n 1 2 ]

  * inject voltage
  alter @vbreak[acmag]=1
  ac dec 40 100 100meg
  set voltage_plot = $curplot
  let voltage_ratio = -v(stage)/v(out)

  * inject current
  alter @vbreak[acmag]=0
  alter @ibreak[acmag]=1
  ac dec 40 100 100meg

  * Combine both ratios by Tian's method. The voltage ratio alone reads high
  * by the output stage's impedance over the load's, which the current ratio cancels.
  let current_ratio = i(vbreak)/(1 - i(vbreak))
  let voltage_ratio = {$voltage_plot}.voltage_ratio
  let loop = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
  let loop_db = db(loop)
  let margin = 180 + 180/pi*cph(loop)
  let voltage_db = db(voltage_ratio)
  let voltage_margin = 180 + 180/pi*cph(voltage_ratio)

  * measure the crossover
  let crossover_hz = -1
  let crossover_margin = -999
  let voltage_crossover_hz = -1
  let voltage_crossover_margin = -999
  meas ac crossover_hz when loop_db=0 fall=1
  meas ac crossover_margin find margin when loop_db=0 fall=1
  meas ac voltage_crossover_hz when voltage_db=0 fall=1
  meas ac voltage_crossover_margin find voltage_margin when voltage_db=0 fall=1
  if (crossover_hz le 0) or (crossover_margin le -999)
    echo "stability: no loop crossover in phase {$phase}"
    quit 1
  end

  * Wrap the margins into -180 to 180 degrees, because the unwrapped phase
  * starts wherever the first point of the sweep happens to lie.
  let pm = crossover_margin - 360*floor((crossover_margin + 180)/360)
  let ugf_khz = crossover_hz/1e3
  echo "ugf_phase{$phase}_out{$level}_khz = $&ugf_khz"
  echo "pm_phase{$phase}_out{$level}_deg = $&pm"
  if $phase = 1
    if pm lt $worst_phase1
      set worst_phase1 = "$&pm"
    end
  else
    if pm lt $worst_phase2
      set worst_phase2 = "$&pm"
    end
  end
  if (voltage_crossover_hz gt 0) and (voltage_crossover_margin gt -999)
    let pm_voltage = voltage_crossover_margin - 360*floor((voltage_crossover_margin + 180)/360)
    let ugf_voltage_khz = voltage_crossover_hz/1e3
    echo "ugf_voltage_phase{$phase}_out{$level}_khz = $&ugf_voltage_khz"
    echo "pm_voltage_phase{$phase}_out{$level}_deg = $&pm_voltage"
  end

  * step the input 1 mV with the loop closed
  alter @vsensp[pulse] = [ $vin $vin_step 2u 100n 100n 1 2 ]
  tran 10n 22u
  let out_before = -1
  let out_peak = -1
  let out_late = -1
  let out_final = -1
  meas tran out_before avg v(out) from=1u to=2u
  meas tran out_peak max v(out) from=2u to=22u
  meas tran out_late avg v(out) from=16u to=18u
  meas tran out_final avg v(out) from=20u to=22u
  if (out_before le 0) or (out_peak le 0) or (out_late le 0) or (out_final le 0)
    echo "stability: step measure failed in phase {$phase}"
    quit 1
  end

  * Give no overshoot unless the step arrived at about 20 mV and settled.
  let step_mv = (out_final - out_before)*1e3
  let drift_pct = 100*abs(out_final - out_late)/(out_final - out_before)
  echo "step_phase{$phase}_out{$level}_mv = $&step_mv"
  echo "step_drift_phase{$phase}_out{$level}_pct = $&drift_pct"
  if (step_mv lt 15) or (step_mv gt 25) or (drift_pct gt 1)
    echo "stability: step in phase {$phase} did not settle near 20 mV"
    quit 1
  end
  let overshoot = 100*(out_peak - out_final)/(out_final - out_before)
  echo "overshoot_phase{$phase}_out{$level}_pct = $&overshoot"
 end
end

* print the worst of the three output levels
echo "pm_phase1_deg = $worst_phase1"
echo "pm_phase2_deg = $worst_phase2"
.endc
.end
