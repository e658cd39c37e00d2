* Main OTA gain, transconductance, offset and output range
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include build/xschem/ducaz_bias.spice
.include build/xschem/ducaz_ota_main.spice
.param vdd=3.3 vcm=0.2 vout=0.75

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

* output held by a source, so its current gives gm and its admittance gives rout
xdut vdda 0 inp inn auxp auxn out vbp vcp vcn vbn ducaz_ota_main
vout out 0 dc {vout} ac 0

* second copy for the unity-gain frequency into the Miller capacitance, DC held through a choke
xgbw vddl 0 inp inn auxp auxn outg vbp vcp vcn vbn ducaz_ota_main
vheld held 0 {vout}
lheld held outg 1e9
cload outg 0 1.35p

* output stage gate load on VBP
xvbpload vbp vddl cparasitic C=1.06p

.option method=gear reltol=1e-5
.control
* Results are kept in shell variables, because each analysis makes a new plot and hides the vectors of the last.
op
let result = v(out)
set level = "$&result"
let result = i(vout)
set out_dc = "$&result"
let current_ua = -i(vamp)*1e6
echo "current_ua = $&current_ua"
let vaz_v = v(vaz)
let bias_ok_v = v(bias_ok)
echo "vaz_v = $&vaz_v"
echo "bias_ok_v = $&bias_ok_v"

* primary transconductance
alter vinp acmag = 1
ac lin 1 10 10
let result = real(i(vout))
set gm_p = "$&result"

* unity-gain frequency into the Miller capacitance
ac dec 20 100k 100meg
meas ac gbw_hz when vdb(outg)=0
set gbw_hz = "$&gbw_hz"
alter vinp acmag = 0

* auxiliary transconductance
alter vauxp acmag = 1
ac lin 1 10 10
let result = real(i(vout))
set gm_a = "$&result"
alter vauxp acmag = 0

* output resistance at the working level and at the ends of the output stage range
alter vout acmag = 1
ac lin 1 10 10
let result = -real(i(vout))
set gout = "$&result"
alter vout dc = 0.6
ac lin 1 10 10
let result = -real(i(vout))
set gout_low = "$&result"
alter vout dc = 0.9
ac lin 1 10 10
let result = -real(i(vout))
set gout_high = "$&result"
alter vout acmag = 0
alter vout dc = $level

let gm_primary_us = $gm_p*1e6
let gm_aux_us = $gm_a*1e6
let alpha = $gm_p/$gm_a
let rout_mohm = 1/$gout/1e6
let gain_db = 20*log10($gm_p/$gout)
let gain_060_db = 20*log10($gm_p/$gout_low)
let gain_090_db = 20*log10($gm_p/$gout_high)
let gbw_mhz = $gbw_hz/1e6
* OUT rises with INP, so a positive output current at equal inputs means a negative offset.
let offset_mv = -$out_dc/$gm_p*1e3
echo "gm_primary_us = $&gm_primary_us"
echo "gm_aux_us = $&gm_aux_us"
echo "alpha = $&alpha"
echo "rout_mohm = $&rout_mohm"
echo "gain_db = $&gain_db"
echo "gain_060_db = $&gain_060_db"
echo "gain_090_db = $&gain_090_db"
echo "gbw_mhz = $&gbw_mhz"
echo "offset_mv = $&offset_mv"

* output range, where the output conductance stays within twice its value at the working level
dc vout 0.2 2.8 0.005
let g_out = -deriv(i(vout))
let g_limit = 2*$gout
meas dc out_min_v when g_out=g_limit fall=last from=0.2 to=$level
meas dc out_max_v when g_out=g_limit rise=1 from=$level to=2.8
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
.endc
.end
