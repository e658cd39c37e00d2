* Ducaz gain-20 transfer
.include fixture.spice
* sequencer in d_cosim
.include ../spice/ducaz_sequencer_cosim.spice

* four inputs at each sense common mode, 12 us each from 48 us
vvdd vdd_src 0 {vdd}
vsensp sensp_src 0 pwl(0 -0.01 60u -0.01 61u 0 72u 0 73u 0.05 84u 0.05 85u 0.1 96u 0.1 97u 0.29 108u 0.29 109u 0.3 120u 0.3 121u 0.35 132u 0.35 133u 0.4)
vsensn sensn_src 0 pwl(0 0 60u 0 61u 0 72u 0 73u 0 84u 0 85u 0 96u 0 97u 0.3 108u 0.3 109u 0.3 120u 0.3 121u 0.3 132u 0.3 133u 0.3)

.option method=gear reltol=1e-4
.tran 20n 144.05u 0 50n
.save v(out) v(ref) v(sensp) v(sensn)

* error against REF + 20 (SENSP - SENSN) at the pins, over the last clock period of each point
.meas tran error1 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=56u to=60u
.meas tran error2 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=68u to=72u
.meas tran error3 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=80u to=84u
.meas tran error4 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=92u to=96u
.meas tran error5 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=104u to=108u
.meas tran error6 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=116u to=120u
.meas tran error7 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=128u to=132u
.meas tran error8 avg par('v(out) - v(ref) - 20*(v(sensp) - v(sensn))') from=140u to=144u
.meas tran error_mv param='max(max(max(max(max(max(max(abs(error1), abs(error2)), abs(error3)), abs(error4)), abs(error5)), abs(error6)), abs(error7)), abs(error8))*1e3'
.end
