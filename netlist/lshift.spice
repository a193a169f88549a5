* lshift
.subckt lshiftx VDD VSS INP INN OUTP OUTN NB

* The narrow followers run at a large overdrive, and part of the X-to-Y gap at the Gilbert
* cell rests on it. X falls to about 0.8 V when hot, which the tail pair's margin covers.
XMFP VDD INP OUTP VSS sg13_hv_nmos w=3u l=2u ng=1 $ narrow, drops 2.6 V to about 1.0 V
XMFN VDD INN OUTN VSS sg13_hv_nmos w=3u l=2u ng=1 $ narrow, drops 2.6 V to about 1.0 V

* sinks
XMSP OUTP NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA, four NB units
XMSN OUTN NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA, four NB units
.ends lshiftx

.subckt lshifty VDD VSS INP INN OUTP OUTN NB

* followers
XMFP VDD INP OUTP VSS sg13_hv_nmos w=22u l=2u ng=3 $ wide, small Vov, Y near 1.6 V
XMFN VDD INN OUTN VSS sg13_hv_nmos w=22u l=2u ng=3 $ wide, small Vov, Y near 1.6 V

* sinks
XMSP OUTP NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA, four NB units
XMSN OUTN NB VSS VSS sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA, four NB units
.ends lshifty
