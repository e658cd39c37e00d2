* Ducaz static transfer with the phases held
.include static.spice

* Tie every open hold capacitor to VAZ through 1 MOhm as well. At 105 C the
* switch leakage pulls a node tied through 1 TOhm alone to about 3 V, which
* turns the aux pair off. Held nodes see no current at DC, so the tie costs nothing.
.param topen1={phase == 1 ? 1meg : 1e15}
.param topen2={phase == 2 ? 1meg : 1e15}
rholdcm1 xcore.cm1 vaz {topen1}
rholdcm2 xcore.cm2 vaz {topen1}
rholdcn1 xcore.cn1 vaz {topen2}
rholdcn2 xcore.cn2 vaz {topen2}

.option reltol=1e-6 abstol=1e-14 vntol=1e-9

* Factor with KLU, as the macro benches do. The noise deck keeps Sparse 1.3,
* because ngspice runs no noise analysis under KLU.
.option klu
.control
set num_threads=1
let x = vector(4)
let x[0] = -0.01
let x[1] = 0
let x[2] = 0.05
let x[3] = 0.1
let xm = mean(x)
let xd = x - xm

foreach ph 1 2
  alterparam phase=$ph
  reset
  let errs = vector(8)
  let shares = vector(8)

  * sweep each common mode downward from full scale
  * Each step starts from the last solution. A lone operating point at the
  * lowest output found a false state with the null loop closed in phase 2.
  foreach cm 0 1
    let sn = 0.3*$cm
    alter vsensn dc = $&sn
    let top = sn + 0.1
    let bottom = sn - 0.01
    dc vsensp $&top $&bottom -5m
    let e = v(out) - v(ref) - 20*(v(sensp) - v(sensn))
    let s = e + 21*(v(inp) - v(inn))
    let errs[4*$cm] = e[22]
    let errs[4*$cm + 1] = e[20]
    let errs[4*$cm + 2] = e[10]
    let errs[4*$cm + 3] = e[0]
    let shares[4*$cm] = s[22]
    let shares[4*$cm + 1] = s[20]
    let shares[4*$cm + 2] = s[10]
    let shares[4*$cm + 3] = s[0]
  end

  * print the eight points
  let k = 0
  while k < 8
    let n = k + 1
    let mv = errs[k]*1e3
    echo "err_ph{$ph}_{$&n}_mv = $&mv"
    let k = k + 1
  end

  * fit a line at each common mode
  foreach cm 0 1
    let y = vector(4)
    let y[0] = errs[4*$cm]
    let y[1] = errs[4*$cm + 1]
    let y[2] = errs[4*$cm + 2]
    let y[3] = errs[4*$cm + 3]
    let slope = mean(xd*(y - mean(y)))/mean(xd*xd)
    let intercept = mean(y) - slope*xm
    let offset_mv = intercept*1e3
    let gain_ppm = slope/20*1e6
    let lin_mv = vecmax(abs(y - intercept - slope*x))*1e3
    echo "offset_ph{$ph}_cm{$cm}_mv = $&offset_mv"
    echo "gain_ph{$ph}_cm{$cm}_ppm = $&gain_ppm"
    echo "lin_ph{$ph}_cm{$cm}_mv = $&lin_mv"
  end

  * worst error, and the share that no amplifier input error explains
  let worst_mv = vecmax(abs(errs))*1e3
  let network_mv = vecmax(abs(shares))*1e3
  echo "worst_ph{$ph}_mv = $&worst_mv"
  echo "network_ph{$ph}_mv = $&network_mv"
end
.endc
.end
