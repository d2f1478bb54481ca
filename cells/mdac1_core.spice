* mdac1_core: the MDAC1 core, drawn as one cell (ota_main, its three banks, its four Miller pairs)
.subckt mdac1_core VDD VSS INP INN XP XN OUTP OUTN MP MN SOP SON REFP REFN VCM VCMX IBM ORST RSTN
+ CK CKB SX0 SV0 EV0 EP0 EM0 EZ0 SX1 SV1 EV1 EP1 EM1 EZ1 SX2 SV2 EV2 EP2 EM2 EZ2
+ MO0 MOB0 MS0 MO1 MOB1 MS1 MO2 MOB2 MS2 MO3 MOB3 MS3

xota VDD VSS XP XN OUTP OUTN MP MN VM VCM IBM ORST RSTN CK CKB CTL CTL VCF VCF ota_main

* BANKS
xbank0 INP INN XP XN OUTP OUTN REFP REFN VCM VCMX VDD VSS SX0 SV0 EV0 EP0 EM0 EZ0 mdac1_bank
xbank1 INP INN XP XN OUTP OUTN REFP REFN VCM VCMX VDD VSS SX1 SV1 EV1 EP1 EM1 EZ1 mdac1_bank
xbank2 INP INN XP XN OUTP OUTN REFP REFN VCM VCMX VDD VSS SX2 SV2 EV2 EP2 EM2 EZ2 mdac1_bank

* MILLER PAIRS
xpair0 MP MN OUTP OUTN SOP SON VM VDD VSS MO0 MOB0 MS0 miller_pair
xpair1 MP MN OUTP OUTN SOP SON VM VDD VSS MO1 MOB1 MS1 miller_pair
xpair2 MP MN OUTP OUTN SOP SON VM VDD VSS MO2 MOB2 MS2 miller_pair
xpair3 MP MN OUTP OUTN SOP SON VM VDD VSS MO3 MOB3 MS3 miller_pair
.ends mdac1_core
