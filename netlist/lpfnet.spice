* lpfnet
.subckt lpfnet VDD VSS GP GN SP SN OUT REF

* Input arms of 250 kohm. Their thermal noise, referred back through the core,
* set the channel's noise at 125 C with 1 Mohm arms, so they are a quarter of
* that, with larger capacitors. The 11 kohm core loads lose 4%.
XRINP GP SP VSS rhigh w=4u l=690u b=0
XRINN GN SN VSS rhigh w=4u l=690u b=0

* feedback arms, 4 Mohm as four 1 Mohm pieces
XRFP1 SP FP1 VSS rhigh w=2u l=1350u b=0
XRFP2 FP1 FP2 VSS rhigh w=2u l=1350u b=0
XRFP3 FP2 FP3 VSS rhigh w=2u l=1350u b=0
XRFP4 FP3 REF VSS rhigh w=2u l=1350u b=0
XRFN1 SN FN1 VSS rhigh w=2u l=1350u b=0
XRFN2 FN1 FN2 VSS rhigh w=2u l=1350u b=0
XRFN3 FN2 FN3 VSS rhigh w=2u l=1350u b=0
XRFN4 FN3 OUT VSS rhigh w=2u l=1350u b=0

* filter capacitors, 52 pF and 34600 um2 each, tau 0.2 ms with 4 Mohm
* The RANGE switch down needs 5.7 tau to reach 1% of the lower reading, so tau
* stays under 0.35 ms at ss_cold, where rhigh and cap_cmim are highest.
* bottom plates on the driven side, away from the summing nodes
XCFP SP REF cap_cmim w=186u l=186u
XCFN SN OUT cap_cmim w=186u l=186u

* REF divider at 20 uA, stiff against the positive arm's pull towards GP
XRDH VDD REF VSS rhigh w=2u l=116u b=0
XRDL REF VSS VSS rhigh w=2u l=116u b=0

* REF decoupling, 10 pF and 6724 um2
XCREF REF VSS cap_cmim w=82u l=82u
.ends lpfnet
