* phtrim
.subckt phtrim VDD VSS CARP CARN CARPT CARNT PH4 PH3 PH2 PH1 PH0

* series resistors, 100 kohm a side
* rppd rather than rhigh, because its +170 ppm/K and +-10% sheet hold R C within
* 0.82 (ff_hot) to 1.23 (ss_hot) of typical. Two straight segments a side, so
* the layout can fold them without bends.
XRP1 CARP RP VSS rppd w=1u l=193u b=0
XRP2 RP CARPT VSS rppd w=1u l=193u b=0
XRN1 CARN RN VSS rppd w=1u l=193u b=0
XRN2 RN CARNT VSS rppd w=1u l=193u b=0

* code inverters
XMI4P PH4B PH4 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI4N PH4B PH4 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI3P PH3B PH3 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI3N PH3B PH3 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI2P PH2B PH2 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI2N PH2B PH2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI1P PH1B PH1 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI1N PH1B PH1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMI0P PH0B PH0 VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMI0N PH0B PH0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* Units of 362 fF, 0.65 deg each at tt. The unit sits in a narrow window: the
* first step at ss_hot must stay under 0.8 deg while the span at ff_hot reaches
* 16 deg, and this size leaves about 0.3% on either side.
* Top plates go on the carrier line and bottom plates on the switched node, so a
* selected bank holds its bottom plate and that plate's substrate parasitic at VSS.

* bank capacitors, CARPT
XC4P1 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P2 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P3 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P4 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P5 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P6 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P7 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P8 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P9 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P10 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P11 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P12 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P13 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P14 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P15 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC4P16 CARPT PLATEP4 cap_cmim w=15.545u l=15.545u
XC3P1 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P2 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P3 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P4 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P5 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P6 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P7 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC3P8 CARPT PLATEP3 cap_cmim w=15.545u l=15.545u
XC2P1 CARPT PLATEP2 cap_cmim w=15.545u l=15.545u
XC2P2 CARPT PLATEP2 cap_cmim w=15.545u l=15.545u
XC2P3 CARPT PLATEP2 cap_cmim w=15.545u l=15.545u
XC2P4 CARPT PLATEP2 cap_cmim w=15.545u l=15.545u
XC1P1 CARPT PLATEP1 cap_cmim w=15.545u l=15.545u
XC1P2 CARPT PLATEP1 cap_cmim w=15.545u l=15.545u
XC0P1 CARPT PLATEP0 cap_cmim w=15.545u l=15.545u

* bank capacitors, CARNT
XC4N1 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N2 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N3 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N4 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N5 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N6 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N7 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N8 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N9 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N10 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N11 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N12 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N13 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N14 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N15 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC4N16 CARNT PLATEN4 cap_cmim w=15.545u l=15.545u
XC3N1 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N2 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N3 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N4 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N5 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N6 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N7 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC3N8 CARNT PLATEN3 cap_cmim w=15.545u l=15.545u
XC2N1 CARNT PLATEN2 cap_cmim w=15.545u l=15.545u
XC2N2 CARNT PLATEN2 cap_cmim w=15.545u l=15.545u
XC2N3 CARNT PLATEN2 cap_cmim w=15.545u l=15.545u
XC2N4 CARNT PLATEN2 cap_cmim w=15.545u l=15.545u
XC1N1 CARNT PLATEN1 cap_cmim w=15.545u l=15.545u
XC1N2 CARNT PLATEN1 cap_cmim w=15.545u l=15.545u
XC0N1 CARNT PLATEN0 cap_cmim w=15.545u l=15.545u

* Selected bank: bottom plate to VSS. Every switch grows with its bank in
* 0.5 um fingers, so that a unit sees the same resistance and junction load in
* every bank and the steps match at the bank boundaries.
XMD4P PLATEP4 PH4 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=32
XMD3P PLATEP3 PH3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=16
XMD2P PLATEP2 PH2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=8
XMD1P PLATEP1 PH1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=4
XMD0P PLATEP0 PH0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2
XMD4N PLATEN4 PH4 VSS VSS sg13_hv_nmos w=16u l=0.45u ng=32
XMD3N PLATEN3 PH3 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=16
XMD2N PLATEN2 PH2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=8
XMD1N PLATEN1 PH1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=4
XMD0N PLATEN0 PH0 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2

* Unselected bank: bottom plate tied to its own carrier line, so the capacitor
* holds no charge and the plate follows the carrier at a defined DC, between
* 0.4 and 1.9 V. The PMOS keeps the tie on near 1.9 V, where the NMOS runs out
* of overdrive at 3.0 V.
XMT4PN PLATEP4 PH4B CARPT VSS sg13_hv_nmos w=16u l=0.45u ng=32
XMT4PP PLATEP4 PH4 CARPT VDD sg13_hv_pmos w=16u l=0.45u ng=32
XMT3PN PLATEP3 PH3B CARPT VSS sg13_hv_nmos w=8u l=0.45u ng=16
XMT3PP PLATEP3 PH3 CARPT VDD sg13_hv_pmos w=8u l=0.45u ng=16
XMT2PN PLATEP2 PH2B CARPT VSS sg13_hv_nmos w=4u l=0.45u ng=8
XMT2PP PLATEP2 PH2 CARPT VDD sg13_hv_pmos w=4u l=0.45u ng=8
XMT1PN PLATEP1 PH1B CARPT VSS sg13_hv_nmos w=2u l=0.45u ng=4
XMT1PP PLATEP1 PH1 CARPT VDD sg13_hv_pmos w=2u l=0.45u ng=4
XMT0PN PLATEP0 PH0B CARPT VSS sg13_hv_nmos w=1u l=0.45u ng=2
XMT0PP PLATEP0 PH0 CARPT VDD sg13_hv_pmos w=1u l=0.45u ng=2
XMT4NN PLATEN4 PH4B CARNT VSS sg13_hv_nmos w=16u l=0.45u ng=32
XMT4NP PLATEN4 PH4 CARNT VDD sg13_hv_pmos w=16u l=0.45u ng=32
XMT3NN PLATEN3 PH3B CARNT VSS sg13_hv_nmos w=8u l=0.45u ng=16
XMT3NP PLATEN3 PH3 CARNT VDD sg13_hv_pmos w=8u l=0.45u ng=16
XMT2NN PLATEN2 PH2B CARNT VSS sg13_hv_nmos w=4u l=0.45u ng=8
XMT2NP PLATEN2 PH2 CARNT VDD sg13_hv_pmos w=4u l=0.45u ng=8
XMT1NN PLATEN1 PH1B CARNT VSS sg13_hv_nmos w=2u l=0.45u ng=4
XMT1NP PLATEN1 PH1 CARNT VDD sg13_hv_pmos w=2u l=0.45u ng=4
XMT0NN PLATEN0 PH0B CARNT VSS sg13_hv_nmos w=1u l=0.45u ng=2
XMT0NP PLATEN0 PH0 CARNT VDD sg13_hv_pmos w=1u l=0.45u ng=2

* wire loads
XWCP CARPT VSS cparasitic c=60f $ top-plate bus and the run to the core
XWCN CARNT VSS cparasitic c=60f $ top-plate bus and the run to the core
XWPH4 PH4B VSS cparasitic c=20f $ across both banks
XWPH3 PH3B VSS cparasitic c=20f
XWPH2 PH2B VSS cparasitic c=20f
XWPH1 PH1B VSS cparasitic c=20f
XWPH0 PH0B VSS cparasitic c=20f
XWP4P PLATEP4 VSS cparasitic c=48f $ Metal5 bottom plates, 3 fF a unit
XWP3P PLATEP3 VSS cparasitic c=24f
XWP2P PLATEP2 VSS cparasitic c=12f
XWP1P PLATEP1 VSS cparasitic c=6f
XWP0P PLATEP0 VSS cparasitic c=3f
XWP4N PLATEN4 VSS cparasitic c=48f
XWP3N PLATEN3 VSS cparasitic c=24f
XWP2N PLATEN2 VSS cparasitic c=12f
XWP1N PLATEN1 VSS cparasitic c=6f
XWP0N PLATEN0 VSS cparasitic c=3f
.ends phtrim
