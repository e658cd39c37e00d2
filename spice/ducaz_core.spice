* Ducaz auto-zero core

.subckt ducaz_core VDD VSS INP INN MOUT VAZ VBP VCP VCN VBN
+ PHI1 PHI1B PHI2 PHI2B PHI1R PHI1RB PHI2R PHI2RB RST RSTB

* main amplifier
* The main OTA sees the loop inverted because the output stage inverts, so
* its INP terminal takes the network's INN node and Cm1 sits on AUXN.
xmain VDD VSS INN INP CM2 CM1 MOUT VBP VCP VCN VBN ducaz_ota_main

* null amplifier
xnull VDD VSS NP INN CN2 CN1 NOUT VBP VCP VCN VBN ducaz_ota_null

* input switches
xs1 INP NP PHI2 PHI2B VDD VSS ducaz_switch
xs2 INN NP PHI1 PHI1B VDD VSS ducaz_switch

* null self-zero, phi1
xs3 NOUT CN1 PHI1 PHI1B VDD VSS ducaz_switch
xs4 VAZ CN2 PHI1R PHI1RB VDD VSS ducaz_switch

* main correction, phi2
xs5 NOUT CM1 PHI2 PHI2B VDD VSS ducaz_switch
xs6 VAZ CM2 PHI2R PHI2RB VDD VSS ducaz_switch

* reset shorts
xs7 CM2 CM1 RST RSTB VDD VSS ducaz_switch
xs8 CN2 CN1 RST RSTB VDD VSS ducaz_switch

* hold capacitors, 6 pF each
xcm1 CM1 VSS cap_cmim w=63.2u l=63.2u m=1
xcm2 CM2 VSS cap_cmim w=63.2u l=63.2u m=1
xcn1 CN1 VSS cap_cmim w=63.2u l=63.2u m=1
xcn2 CN2 VSS cap_cmim w=63.2u l=63.2u m=1

* The wire loads of the first cut are gone: the drawn core's extraction
* (build/extracted/ducaz_core.spice) carries its wiring capacitance.
.ends ducaz_core
