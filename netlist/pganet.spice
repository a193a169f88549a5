* pganet
.subckt pganet VDD VSS INP INN SP SN DP DN AOP AON RANGE RNG1 RNG0 RX

* input resistors, wide for low 1/f
XRIP INP SP VSS rhigh w=10u l=7.18u b=0 $ 1 kohm
XRIN INN SN VSS rhigh w=10u l=7.18u b=0 $ 1 kohm

* feedback strings, sixteen equal units a side
* Each unit is 172 um2, because the range ratios rest on their matching alone.
* Tap A is one unit from the summing node (gain 10), tap B four (gain 40) and
* the top, AOP, sixteen (gain 160).
XRF1P SP AP VSS rhigh w=4u l=43u b=0 $ 15 kohm at tt
XRF2P AP F2P VSS rhigh w=4u l=43u b=0
XRF3P F2P F3P VSS rhigh w=4u l=43u b=0
XRF4P F3P BP VSS rhigh w=4u l=43u b=0
XRF5P BP F5P VSS rhigh w=4u l=43u b=0
XRF6P F5P F6P VSS rhigh w=4u l=43u b=0
XRF7P F6P F7P VSS rhigh w=4u l=43u b=0
XRF8P F7P F8P VSS rhigh w=4u l=43u b=0
XRF9P F8P F9P VSS rhigh w=4u l=43u b=0
XRF10P F9P F10P VSS rhigh w=4u l=43u b=0
XRF11P F10P F11P VSS rhigh w=4u l=43u b=0
XRF12P F11P F12P VSS rhigh w=4u l=43u b=0
XRF13P F12P F13P VSS rhigh w=4u l=43u b=0
XRF14P F13P F14P VSS rhigh w=4u l=43u b=0
XRF15P F14P F15P VSS rhigh w=4u l=43u b=0
XRF16P F15P AOP VSS rhigh w=4u l=43u b=0

XRF1N SN AN VSS rhigh w=4u l=43u b=0 $ 15 kohm at tt
XRF2N AN F2N VSS rhigh w=4u l=43u b=0
XRF3N F2N F3N VSS rhigh w=4u l=43u b=0
XRF4N F3N BN VSS rhigh w=4u l=43u b=0
XRF5N BN F5N VSS rhigh w=4u l=43u b=0
XRF6N F5N F6N VSS rhigh w=4u l=43u b=0
XRF7N F6N F7N VSS rhigh w=4u l=43u b=0
XRF8N F7N F8N VSS rhigh w=4u l=43u b=0
XRF9N F8N F9N VSS rhigh w=4u l=43u b=0
XRF10N F9N F10N VSS rhigh w=4u l=43u b=0
XRF11N F10N F11N VSS rhigh w=4u l=43u b=0
XRF12N F11N F12N VSS rhigh w=4u l=43u b=0
XRF13N F12N F13N VSS rhigh w=4u l=43u b=0
XRF14N F13N F14N VSS rhigh w=4u l=43u b=0
XRF15N F14N F15N VSS rhigh w=4u l=43u b=0
XRF16N F15N AON VSS rhigh w=4u l=43u b=0

* input inverters
XMI1P RB RANGE VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI1N RB RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI2P RNG1B RNG1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI2N RNG1B RNG1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI3P RNG0B RNG0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI3N RNG0B RNG0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* range hi: RHB = not (RNG0B and (RNG1 or RANGE))
XMHA RHB RNG0B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMHB HP RNG1 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ two in series
XMHC RHB RANGE HP VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMHD RHB RNG0B HN VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ two in series
XMHE HN RNG1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMHF HN RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* range lo: RLB = not (RNG1B and (RNG0 or RB))
XMLA RLB RNG1B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMLB LP RNG0 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1 $ two in series
XMLC RLB RB LP VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMLD RLB RNG1B LN VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ two in series
XMLE LN RNG0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMLF LN RB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* range x: RXB = not (RNG1 and RNG0)
XMXA RXB RNG1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMXB RXB RNG0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMXC RXB RNG1 XN VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ two in series
XMXD XN RNG0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* true selects
XMO1P RH RHB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMO1N RH RHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMO2P RL RLB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMO2N RL RLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMO3P RX RXB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMO3N RX RXB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Drive gates, DP to the selected tap. They conduct 110 to 230 ohm at 1.2 V
* over corners, inside the loop and in series with 15k units, so they set no gain.
* gain 160, DP to the top
XSXPN DP RX AOP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSXPP DP RXB AOP VDD sg13_hv_pmos w=40u l=0.4u ng=4
XSXNN DN RX AON VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSXNP DN RXB AON VDD sg13_hv_pmos w=40u l=0.4u ng=4

* gain 40, DP to tap B
XSHPN DP RH BP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSHPP DP RHB BP VDD sg13_hv_pmos w=40u l=0.4u ng=4
XSHNN DN RH BN VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSHNP DN RHB BN VDD sg13_hv_pmos w=40u l=0.4u ng=4

* gain 10, DP to tap A
XSLPN DP RL AP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSLPP DP RLB AP VDD sg13_hv_pmos w=40u l=0.4u ng=4
XSLNN DN RL AN VSS sg13_hv_nmos w=20u l=0.45u ng=2
XSLNP DN RLB AN VDD sg13_hv_pmos w=40u l=0.4u ng=4

* Kelvin sense gates
* AOP is the top of the string. In ranges hi and lo a gate also ties AOP to the
* driven tap, because through the unused units alone (up to 225 kohm) AOP would
* lag by a pole near 330 kHz against a 2 pF core input and its route, 2% of
* in-phase gain at 50 kHz. The unused units' noise then reaches AOP only through
* the gate's few hundred ohm, and they carry no current, so they set no gain.
XKHPN AOP RH BP VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKHPP AOP RHB BP VDD sg13_hv_pmos w=8u l=0.4u ng=1
XKHNN AON RH BN VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKHNP AON RHB BN VDD sg13_hv_pmos w=8u l=0.4u ng=1
XKLPN AOP RL AP VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKLPP AOP RLB AP VDD sg13_hv_pmos w=8u l=0.4u ng=1
XKLNN AON RL AN VSS sg13_hv_nmos w=4u l=0.45u ng=1
XKLNP AON RLB AN VDD sg13_hv_pmos w=8u l=0.4u ng=1

* wire loads
XWSP SP VSS cparasitic c=40f $ string to the amplifier input
XWSN SN VSS cparasitic c=40f $ string to the amplifier input
XWDP DP VSS cparasitic c=60f $ amplifier output to three drive gates
XWDN DN VSS cparasitic c=60f $ amplifier output to three drive gates
XWAP AP VSS cparasitic c=20f $ tap to its two gates
XWAN AN VSS cparasitic c=20f $ tap to its two gates
XWBP BP VSS cparasitic c=20f $ tap to its two gates
XWBN BN VSS cparasitic c=20f $ tap to its two gates
XWOP AOP VSS cparasitic c=150f $ route to the core
XWON AON VSS cparasitic c=150f $ route to the core
XWRX RX VSS cparasitic c=30f $ select to the amplifier
.ends pganet
