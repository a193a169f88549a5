* pganet
.subckt pganet VDD VSS INP INN SP SN DP DN AOP AON RANGE

* input resistors, wide for low 1/f
XRIP INP SP VSS rhigh w=10u l=7.18u b=0 $ 1 kohm
XRIN INN SN VSS rhigh w=10u l=7.18u b=0 $ 1 kohm

* feedback strings, four equal units a side, AOP and AON are the Kelvin tops
* Each unit is 172 um2, because the range ratio rests on their matching alone.
XRF1P SP AP VSS rhigh w=4u l=43u b=0 $ 15 kohm at tt
XRF2P AP M1P VSS rhigh w=4u l=43u b=0
XRF3P M1P M2P VSS rhigh w=4u l=43u b=0
XRF4P M2P AOP VSS rhigh w=4u l=43u b=0
XRF1N SN AN VSS rhigh w=4u l=43u b=0 $ 15 kohm at tt
XRF2N AN M1N VSS rhigh w=4u l=43u b=0
XRF3N M1N M2N VSS rhigh w=4u l=43u b=0
XRF4N M2N AON VSS rhigh w=4u l=43u b=0

* range decode
XMI1P RB RANGE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ RANGE buffer
XMI1N RB RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ RANGE buffer
XMI2P RH RB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 $ local true phase
XMI2N RH RB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 $ local true phase

* gain 40, DP to top B
* The gates conduct 110 to 230 ohm at 1.2 V over corners. That sits inside the
* loop and in series with 15k units, so it sets no gain.
XSHPN DP RH AOP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSHPP DP RB AOP VDD sg13_hv_pmos w=40u l=0.4u ng=4
XSHNN DN RH AON VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSHNP DN RB AON VDD sg13_hv_pmos w=40u l=0.4u ng=4

* gain 10, DP to tap A
XSLPN DP RB AP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSLPP DP RH AP VDD sg13_hv_pmos w=40u l=0.4u ng=4
XSLNN DN RB AN VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSLNP DN RH AN VDD sg13_hv_pmos w=40u l=0.4u ng=4

* wire loads
XWSP SP VSS cparasitic c=40f $ string to the amplifier input
XWSN SN VSS cparasitic c=40f $ string to the amplifier input
XWDP DP VSS cparasitic c=40f $ amplifier output to both switches
XWDN DN VSS cparasitic c=40f $ amplifier output to both switches
XWAP AOP VSS cparasitic c=150f $ route to the core
XWAN AON VSS cparasitic c=150f $ route to the core
.ends pganet
