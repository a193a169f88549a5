* fdamp
.subckt fdamp VDD VSS INP INN OUTP OUTN NB PB CMS CMI

* input stage
XMTAIL TAIL PB VDD VDD sg13_hv_pmos w=160u l=2u ng=20 $ 200 uA, 20 PB units
XMINP D1 INP TAIL TAIL sg13_hv_pmos w=800u l=2u ng=80 $ wide for gm and low 1/f, noise budget
XMINN D2 INN TAIL TAIL sg13_hv_pmos w=800u l=2u ng=80 $ wide for gm and low 1/f, noise budget
XMCASP D1 VCN S1 VSS sg13_hv_nmos w=120u l=1u ng=12 $ cascode, wide for a small Vdsat
XMCASN D2 VCN S2 VSS sg13_hv_nmos w=120u l=1u ng=12 $ cascode, wide for a small Vdsat

* Loads of 8 um length mirror a local diode rather than NB, because their 1/f
* noise reaches the input at gm(load)/gm(pair) and falls with the square of L.
XMLP S1 NL VSS VSS sg13_hv_nmos w=145.6u l=8u ng=16 $ 90 uA, sized to leave 10 uA to CMFB
XMLN S2 NL VSS VSS sg13_hv_nmos w=145.6u l=8u ng=16 $ 90 uA, sized to leave 10 uA to CMFB
XMCFP S1 CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ CMFB share, 10 uA
XMCFN S2 CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ CMFB share, 10 uA

* load and cascode bias
XMLB NL PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA
XMLD NL NL VSS VSS sg13_hv_nmos w=16u l=8u ng=2 $ unit density at 8 um
XMCB VCN PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA
XMCD VCN VCN VSS VSS sg13_hv_nmos w=2u l=3u ng=1 $ holds the loads about 0.35 V above VSS

* output stage
XMSP OUTP PB VDD VDD sg13_hv_pmos w=280u l=2u ng=35 $ 350 uA, 35 PB units
XMSN OUTN PB VDD VDD sg13_hv_pmos w=280u l=2u ng=35 $ 350 uA, 35 PB units
XMDP OUTP D1 VSS VSS sg13_hv_nmos w=240u l=1u ng=24 $ gm2 against the 16.5k range-lo load
XMDN OUTN D2 VSS VSS sg13_hv_nmos w=240u l=1u ng=24 $ gm2 against the 16.5k range-lo load

* Miller compensation
XCCP MP OUTP cap_cmim w=46.9u l=46.9u $ 3.3 pF, GBW 40 MHz at ss_hot
XCCN MN OUTN cap_cmim w=46.9u l=46.9u $ 3.3 pF, GBW 40 MHz at ss_hot
XRZP D1 MP VSS rppd w=1u l=1u $ zero nulling, near 1/gm2
XRZN D2 MN VSS rppd w=1u l=1u $ zero nulling, near 1/gm2

* common-mode sense
XRSP OUTP CMS VSS rhigh w=1u l=135u b=0 $ 200k, light beside the 16.5k range-lo load
XRSN OUTN CMS VSS rhigh w=1u l=135u b=0 $ 200k, light beside the 16.5k range-lo load
XCSP OUTP CMS cap_cmim w=7u l=7u $ lead against the sense pole
XCSN OUTN CMS cap_cmim w=7u l=7u $ lead against the sense pole

* VOCM reference, 4/11 of VDD
* It follows the supply (1.09 V at 3.0 V, 1.31 V at 3.6 V) and is a ratio of equal
* rhigh units, so process and temperature leave it alone.
XRV1 VDD V1 VSS rhigh w=1u l=20.2u b=0 $ 30k units, 10 uA at 3.3 V
XRV2 V1 V2 VSS rhigh w=1u l=20.2u b=0
XRV3 V2 V3 VSS rhigh w=1u l=20.2u b=0
XRV4 V3 V4 VSS rhigh w=1u l=20.2u b=0
XRV5 V4 V5 VSS rhigh w=1u l=20.2u b=0
XRV6 V5 V6 VSS rhigh w=1u l=20.2u b=0
XRV7 V6 VREF VSS rhigh w=1u l=20.2u b=0
XRV8 VREF V8 VSS rhigh w=1u l=20.2u b=0
XRV9 V8 V9 VSS rhigh w=1u l=20.2u b=0
XRV10 V9 V10 VSS rhigh w=1u l=20.2u b=0
XRV11 V10 VSS VSS rhigh w=1u l=20.2u b=0

* CMFB error amplifier
XMET ET PB VDD VDD sg13_hv_pmos w=16u l=2u ng=2 $ 20 uA
XMEA CMG CMI ET ET sg13_hv_pmos w=16u l=1u ng=2 $ error pair
XMEB EB VREF ET ET sg13_hv_pmos w=16u l=1u ng=2 $ error pair
XMEDA CMG CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ x1 into the loads, keeps the CM loop below 3 MHz
XMEDB EB EB VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ matching dummy load

* wire loads
XWINP INP VSS cparasitic c=40f $ input pair gate bus
XWINN INN VSS cparasitic c=40f $ input pair gate bus
XWD1 D1 VSS cparasitic c=30f $ across the input pair to the driver
XWD2 D2 VSS cparasitic c=30f $ across the input pair to the driver
XWOP OUTP VSS cparasitic c=50f $ driver, Miller cap and sense
XWON OUTN VSS cparasitic c=50f $ driver, Miller cap and sense
.ends fdamp
