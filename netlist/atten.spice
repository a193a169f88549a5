* atten
.subckt attenx VDD VSS INP INN OUTP OUTN

* Per side a triode device over a saturated one, both at L = 6 um. The W ratio is 2.05 rather
* than the square-law 1.78 because moderate inversion of the saturated device lowers m.
XMTP OUTP INP VDD VDD sg13_hv_pmos w=3.9u l=6u ng=1 $ triode, 14 uA at tt
XMSP VSS INP OUTP OUTP sg13_hv_pmos w=8u l=6u ng=1 $ saturated, well on its source, m = 0.40
XMTN OUTN INN VDD VDD sg13_hv_pmos w=3.9u l=6u ng=1 $ triode, 14 uA at tt
XMSN VSS INN OUTN OUTN sg13_hv_pmos w=8u l=6u ng=1 $ saturated, well on its source, m = 0.40
.ends attenx

.subckt atteny VDD VSS INP INN OUTP OUTN

* Same cell with a W ratio of 0.45 (square law 0.35). The wide triode device stays on with
* the carrier pin at 1.9 V and VDD at 3.0 V cold.
XMTP OUTP INP VDD VDD sg13_hv_pmos w=8.9u l=6u ng=1 $ triode, 14 uA at tt
XMSP VSS INP OUTP OUTP sg13_hv_pmos w=4u l=6u ng=1 $ saturated, well on its source, m = 0.14
XMTN OUTN INN VDD VDD sg13_hv_pmos w=8.9u l=6u ng=1 $ triode, 14 uA at tt
XMSN VSS INN OUTN OUTN sg13_hv_pmos w=4u l=6u ng=1 $ saturated, well on its source, m = 0.14
.ends atteny
