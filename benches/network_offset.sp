* Ducaz gain network offset share

* sense inputs and reference through their source impedances
vsensp sensp_src 0 0
vsensn sensn_src 0 0
vref ref_src 0 0.5
rsensp sensp_src sensp 10
rsensn sensn_src sensn 10
rref ref_src ref 100

* Drive OUT to its ideal value from the pin voltages. This source stands for
* the closed amplifier at DC, and it reads REF at the pin so that the drop on
* REF's 100 Ohm is no share of the network.
bout out 0 v = v(ref) + 20*(v(sensp) - v(sensn))

xnet sensp sensn ref inp inn out 0 ducaz_gain_network

.option reltol=1e-7 abstol=1e-15 vntol=1e-12
.control
set num_threads=1

* solve at both ends of the sense common mode
* The plots are cleared before each solution, so a failed one leaves no
* vector behind and the run stops on the missing name. The two shares are
* kept in shell variables, which outlive the plots.
foreach sensn 0 0.3
  destroy all
  alter vsensp dc = $sensn
  alter vsensn dc = $sensn
  op
  let out_error = (v(out) - v(ref) - 20*(v(sensp) - v(sensn)))*1e6
  if abs(out_error) > 1e-3
    echo "network_offset: OUT is off its ideal value by $&out_error uV"
    quit 1
  end
  let share = 21/20*(v(inp) - v(inn))*1e6
  if $sensn = 0
    set share_low = $&share
  else
    set share_high = $&share
  end
end

* report both signs and the worse by magnitude
echo "share_sensn_0v_uv = $share_low"
echo "share_sensn_0v3_uv = $share_high"
let low = $share_low
let high = $share_high
let residual = abs(low)
if abs(high) > abs(low)
  let residual = abs(high)
end
echo "residual_uv = $&residual"
.endc
.end
