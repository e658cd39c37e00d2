* Switch pedestal and on resistance
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_switch.spice
.param vdd=3.3 level=1.1

* supplies and phase
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vdd} 100n 5n 5n 1.9u 4u)
vckb ckb 0 pulse({vdd} 0 100n 5n 5n 1.9u 4u)

* source side through the reference impedance
vin src 0 {level}
rin src a 1k
xsw a b ck ckb vdd 0 ducaz_switch
xhold b 0 cap_cmim w=24.5u l=24.5u m=1

.option method=gear reltol=1e-5
.tran 2n 4.2u uic
.ic v(b)=0
.meas tran v_closed find v(b) at=1.9u
.meas tran v_open find v(b) at=4.1u
.meas tran pedestal_uv param='(v_open - v_closed)*1e6'
.meas tran settle_ns when v(b)='level*0.999' rise=1
.end
