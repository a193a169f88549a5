* fdamp
.subckt fdamp VDD VSS INP INN OUTP OUTN NB PB CMS CMI RX

* input stage
XMTAIL TAIL PB VDD VDD sg13_hv_pmos w=160u l=2u ng=20 $ 200 uA, 20 PB units
XMINP D1 INP TAIL TAIL sg13_hv_pmos w=800u l=2u ng=80 $ wide for gm and low 1/f, noise budget
XMINN D2 INN TAIL TAIL sg13_hv_pmos w=800u l=2u ng=80 $ wide for gm and low 1/f, noise budget
XMCASP D1 VCN S1 VSS sg13_hv_nmos w=360u l=1u ng=36 $ cascode, wide for a small Vdsat at ff_hot
XMCASN D2 VCN S2 VSS sg13_hv_nmos w=360u l=1u ng=36 $ cascode, wide for a small Vdsat at ff_hot

* Loads of 8 um length mirror a local diode rather than NB, because their 1/f
* noise reaches the input at gm(load)/gm(pair) and falls with the square of L.
XMLP S1 NL VSS VSS sg13_hv_nmos w=145.6u l=8u ng=16 $ 90 uA, sized to leave 10 uA to CMFB
XMLN S2 NL VSS VSS sg13_hv_nmos w=145.6u l=8u ng=16 $ 90 uA, sized to leave 10 uA to CMFB
XMCFP S1 CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ CMFB share, 10 uA
XMCFN S2 CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ CMFB share, 10 uA

* load and cascode bias
* At ff_hot D1 leaves about 0.12 V between the loads' and the cascodes' Vdsat,
* and A0 in range lo rests on sharing it. Moving VCN either way costs gain there.
XMLB NL PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA
XMLD NL NL VSS VSS sg13_hv_nmos w=16u l=8u ng=2 $ unit density at 8 um
XMCB VCN PB VDD VDD sg13_hv_pmos w=8u l=2u ng=1 $ 10 uA
XMCD VCN VCN VSS VSS sg13_hv_nmos w=2.5u l=3u ng=1 $ holds the loads 0.35 to 0.45 V above VSS

* output stage
XMSP OUTP PB VDD VDD sg13_hv_pmos w=320u l=2u ng=40 $ 400 uA, 40 PB units
XMSN OUTN PB VDD VDD sg13_hv_pmos w=320u l=2u ng=40 $ 400 uA, 40 PB units
XMDP OUTP D1 VSS VSS sg13_hv_nmos w=240u l=1u ng=24 $ gm2 against the 16.5k range-lo load
XMDN OUTN D2 VSS VSS sg13_hv_nmos w=240u l=1u ng=24 $ gm2 against the 16.5k range-lo load

* Miller compensation
* In range x (RX high, noise gain 161) the switched part is taken out, so GBW
* rises about fourfold while the loop still crosses near 1 MHz. Its free plate
* is then shorted to OUTP rather than left floating: the capacitor holds no
* charge and loads neither side.
XCCP MP OUTP cap_cmim w=24.5u l=24.5u $ 0.9 pF, kept in every range
XCCN MN OUTN cap_cmim w=24.5u l=24.5u $ 0.9 pF, kept in every range
XCSWP MQP OUTP cap_cmim w=40u l=40u $ 2.4 pF, 3.3 pF in all in ranges hi and lo
XCSWN MQN OUTN cap_cmim w=40u l=40u $ 2.4 pF, 3.3 pF in all in ranges hi and lo
XRZP D1 MP VSS rppd w=1u l=1u $ zero nulling, near 1/gm2
XRZN D2 MN VSS rppd w=1u l=1u $ zero nulling, near 1/gm2

* compensation switches
XMXIP RXB RX VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMXIN RXB RX VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMKP MP RXB MQP VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ about 100 ohm at 0.8 V, adds to the nulling resistor
XMKN MN RXB MQN VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ about 100 ohm at 0.8 V, adds to the nulling resistor
XMSHP MQP RX OUTP VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ carries no current
XMSHN MQN RX OUTN VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ carries no current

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
XMEA CMG CMI ESA ESA sg13_hv_pmos w=16u l=1u ng=2 $ error pair
XMEB EB VREF ESB ESB sg13_hv_pmos w=16u l=1u ng=2 $ error pair
XRDA ESA ET VSS rhigh w=1u l=6.8u b=0 $ 10k, a third of the pair's gm, for range x's smaller Miller cap
XRDB ESB ET VSS rhigh w=1u l=6.8u b=0 $ 10k, a third of the pair's gm, for range x's smaller Miller cap
XMEDA CMG CMG VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ x1 into the loads, CM loop under 2 MHz in ranges hi and lo, 5 MHz in x
XMEDB EB EB VSS VSS sg13_hv_nmos w=8u l=4u ng=1 $ matching dummy load

* wire loads
XWINP INP VSS cparasitic c=40f $ input pair gate bus
XWINN INN VSS cparasitic c=40f $ input pair gate bus
XWD1 D1 VSS cparasitic c=30f $ across the input pair to the driver
XWD2 D2 VSS cparasitic c=30f $ across the input pair to the driver
XWOP OUTP VSS cparasitic c=50f $ driver, Miller cap and sense
XWON OUTN VSS cparasitic c=50f $ driver, Miller cap and sense
XWQP MQP VSS cparasitic c=15f $ switched plate to its two switches
XWQN MQN VSS cparasitic c=15f $ switched plate to its two switches
.ends fdamp
