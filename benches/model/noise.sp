* Block noise for the offset model
.include build/xschem/ducaz_ota_main.spice
.include build/xschem/ducaz_ota_null.spice
.param frequency=1k
.csparam frequency={frequency}

* supplies and bias
vvdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
xbias vdd 0 en enb vbp vcp vcn vbn vaz bias_ok ducaz_bias

* Hold each amplifier's output with a source and turn its current into a voltage,
* so that .noise refers the output current noise to the primary input through gm.
vmp mp 0 dc 0.024 ac 0
vmn mn 0 0.024
xmain vdd 0 mp mn vaz vaz mout vbp vcp vcn vbn ducaz_ota_main
vmout mout 0 0.75
hmain main_current 0 vmout 1

vnp np 0 dc 0.024 ac 0
vnn nn 0 0.024
xnull vdd 0 np nn vaz vaz nout vbp vcp vcn vbn ducaz_ota_null
vnout nout vaz 0
hnull null_current 0 vnout 1

* Close the gain network around an ideal amplifier, so that only its resistors make noise.
vsensp sensp 0 dc 0.05 ac 0
vsensn sensn 0 0
vref ref 0 0.5
xnet sensp sensn ref inp inn out 0 ducaz_gain_network
eamp out 0 inp inn 1e6

.control
alter @vmp[acmag] = 1
noise v(main_current) vmp lin 1 $&frequency $&frequency
let noise_main = inoise_spectrum
set noise_main = "$&noise_main"
destroy all
alter @vmp[acmag] = 0

alter @vnp[acmag] = 1
noise v(null_current) vnp lin 1 $&frequency $&frequency
let noise_null = inoise_spectrum
set noise_null = "$&noise_null"
destroy all
alter @vnp[acmag] = 0

alter @vsensp[acmag] = 1
noise v(out) vsensp lin 1 $&frequency $&frequency
let noise_network = inoise_spectrum
set noise_network = "$&noise_network"

echo "noise_main = $noise_main"
echo "noise_null = $noise_null"
echo "noise_network = $noise_network"
.endc
.end
