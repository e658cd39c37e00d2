* Null OTA gain, transconductance, offset and output node capacitance
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_null.spice
.include build/xschem/ducaz_switch.spice
.param vdd=3.3 vcm=0.2

* supplies: the amplifier under test alone on vamp
vbias vdd 0 {vdd}
vamp vdda 0 {vdd}
vload vddl 0 {vdd}
venb enb 0 0
xbias vdd 0 vdd enb vbp vcp vcn vbn vaz bias_ok ducaz_bias

* inputs: primary at the common mode, auxiliary at VAZ
vinp inp 0 dc {vcm} ac 0
vinn inn 0 {vcm}
vauxp auxp vaz dc 0 ac 0
vauxn auxn vaz 0

* output held by a source at VAZ plus a step, with both switches open and the route estimate
xdut vdda 0 inp inn auxp auxn out vbp vcp vcn vbn ducaz_ota_null
vout out vaz dc 0 ac 0
xs3 out cn1 0 vddl vddl 0 ducaz_switch
xs5 out cm1 0 vddl vddl 0 ducaz_switch
vcn1 cn1 vaz 0
vcm1 cm1 vaz 0
xroute out 0 cparasitic C=3f

* second copy for the unity-gain frequency into one 6 pF hold capacitor, DC held through a choke
xgbw vddl 0 inp inn auxp auxn outg vbp vcp vcn vbn ducaz_ota_null
lheld vaz outg 1e9
xhold outg 0 cap_cmim w=63.2u l=63.2u m=1

* output stage gate load on VBP
xvbpload vbp vddl cparasitic C=1.06p

.option method=gear reltol=1e-5
.control
* Results are kept in shell variables, because each analysis makes a new plot and hides the vectors of the last.
op
let result = i(vout)
set out_dc = "$&result"
let current_ua = -i(vamp)*1e6
let vaz_v = v(vaz)
echo "current_ua = $&current_ua"
echo "vaz_v = $&vaz_v"

* primary transconductance
alter vinp acmag = 1
ac lin 1 10 10
let result = real(i(vout))
set gm_p = "$&result"

* unity-gain frequency into 6 pF
ac dec 20 10k 100meg
meas ac gbw_hz when vdb(outg)=0
set gbw_hz = "$&gbw_hz"
alter vinp acmag = 0

* auxiliary transconductance
alter vauxp acmag = 1
ac lin 1 10 10
let result = real(i(vout))
set gm_a = "$&result"
alter vauxp acmag = 0

* output admittance: conductance at 10 Hz, capacitance at 1 MHz
alter vout acmag = 1
ac lin 1 10 10
let result = -real(i(vout))
set gout = "$&result"
ac lin 1 1meg 1meg
let result = -imag(i(vout))/(2*pi*1e6)
set cp = "$&result"

* gain 100 mV below and above VAZ
alter vout dc = -0.1
ac lin 1 10 10
let result = -real(i(vout))
set gout_low = "$&result"
alter vout dc = 0.1
ac lin 1 10 10
let result = -real(i(vout))
set gout_high = "$&result"

let gm_primary_us = $gm_p*1e6
let gm_aux_us = $gm_a*1e6
let alpha = $gm_p/$gm_a
let rout_mohm = 1/$gout/1e6
let gain_mid_db = 20*log10($gm_p/$gout)
let gain_low_db = 20*log10($gm_p/$gout_low)
let gain_high_db = 20*log10($gm_p/$gout_high)
let gain_db = min(gain_mid_db, min(gain_low_db, gain_high_db))
let gbw_mhz = $gbw_hz/1e6
let cp_ff = $cp*1e15
* OUT rises with INP, so a positive output current at equal inputs means a negative offset.
let offset_mv = -$out_dc/$gm_p*1e3
echo "gm_primary_us = $&gm_primary_us"
echo "gm_aux_us = $&gm_aux_us"
echo "alpha = $&alpha"
echo "rout_mohm = $&rout_mohm"
echo "gain_low_db = $&gain_low_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_high_db = $&gain_high_db"
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "cp_ff = $&cp_ff"
echo "offset_mv = $&offset_mv"
.endc
.end
