* lpfnet
.subckt lpfnet VDD VSS GP GN SP SN OUT REF

* input arms, 1 Mohm, high so the 11 kohm core loads lose only 1%
XRINP GP SP VSS rhigh w=2u l=1411u b=0
XRINN GN SN VSS rhigh w=2u l=1411u b=0

* feedback arms, 16 Mohm as four 4 Mohm pieces
XRFP1 SP FP1 VSS rhigh w=1u l=2700u b=0
XRFP2 FP1 FP2 VSS rhigh w=1u l=2700u b=0
XRFP3 FP2 FP3 VSS rhigh w=1u l=2700u b=0
XRFP4 FP3 REF VSS rhigh w=1u l=2700u b=0
XRFN1 SN FN1 VSS rhigh w=1u l=2700u b=0
XRFN2 FN1 FN2 VSS rhigh w=1u l=2700u b=0
XRFN3 FN2 FN3 VSS rhigh w=1u l=2700u b=0
XRFN4 FN3 OUT VSS rhigh w=1u l=2700u b=0

* filter capacitors, 15 pF and 10000 um2 each, tau 0.24 ms with 16 Mohm
* bottom plates on the driven side, away from the summing nodes
XCFP SP REF cap_cmim w=100u l=100u
XCFN SN OUT cap_cmim w=100u l=100u

* REF divider at 20 uA, stiff against the positive arm's pull towards GP
XRDH VDD REF VSS rhigh w=2u l=116u b=0
XRDL REF VSS VSS rhigh w=2u l=116u b=0

* REF decoupling, 10 pF and 6724 um2
XCREF REF VSS cap_cmim w=82u l=82u
.ends lpfnet
