* lpfnet, written by netlist/lpfnet.tcl
.subckt lpfnet VDD VSS GP GN SP SN OUT REF

* Input arms of 250 kohm (4u by 690u, as six segments of 115u). Their thermal
* noise, referred back through the core, set the channel's noise at 125 C with
* 1 Mohm arms, so they are a quarter of that, with larger capacitors. The
* 11 kohm core loads lose 4%.
XRINP_1 GP RINP_1 VSS rhigh w=4u l=115u b=0
XRINP_2 RINP_1 RINP_2 VSS rhigh w=4u l=115u b=0
XRINP_3 RINP_2 RINP_3 VSS rhigh w=4u l=115u b=0
XRINP_4 RINP_3 RINP_4 VSS rhigh w=4u l=115u b=0
XRINP_5 RINP_4 RINP_5 VSS rhigh w=4u l=115u b=0
XRINP_6 RINP_5 SP VSS rhigh w=4u l=115u b=0
XRINN_1 GN RINN_1 VSS rhigh w=4u l=115u b=0
XRINN_2 RINN_1 RINN_2 VSS rhigh w=4u l=115u b=0
XRINN_3 RINN_2 RINN_3 VSS rhigh w=4u l=115u b=0
XRINN_4 RINN_3 RINN_4 VSS rhigh w=4u l=115u b=0
XRINN_5 RINN_4 RINN_5 VSS rhigh w=4u l=115u b=0
XRINN_6 RINN_5 SN VSS rhigh w=4u l=115u b=0

* feedback arms, 4 Mohm as four 1 Mohm pieces of nine 2u by 150u segments
XRFP1_1 SP RFP1_1 VSS rhigh w=2u l=150u b=0
XRFP1_2 RFP1_1 RFP1_2 VSS rhigh w=2u l=150u b=0
XRFP1_3 RFP1_2 RFP1_3 VSS rhigh w=2u l=150u b=0
XRFP1_4 RFP1_3 RFP1_4 VSS rhigh w=2u l=150u b=0
XRFP1_5 RFP1_4 RFP1_5 VSS rhigh w=2u l=150u b=0
XRFP1_6 RFP1_5 RFP1_6 VSS rhigh w=2u l=150u b=0
XRFP1_7 RFP1_6 RFP1_7 VSS rhigh w=2u l=150u b=0
XRFP1_8 RFP1_7 RFP1_8 VSS rhigh w=2u l=150u b=0
XRFP1_9 RFP1_8 FP1 VSS rhigh w=2u l=150u b=0
XRFP2_1 FP1 RFP2_1 VSS rhigh w=2u l=150u b=0
XRFP2_2 RFP2_1 RFP2_2 VSS rhigh w=2u l=150u b=0
XRFP2_3 RFP2_2 RFP2_3 VSS rhigh w=2u l=150u b=0
XRFP2_4 RFP2_3 RFP2_4 VSS rhigh w=2u l=150u b=0
XRFP2_5 RFP2_4 RFP2_5 VSS rhigh w=2u l=150u b=0
XRFP2_6 RFP2_5 RFP2_6 VSS rhigh w=2u l=150u b=0
XRFP2_7 RFP2_6 RFP2_7 VSS rhigh w=2u l=150u b=0
XRFP2_8 RFP2_7 RFP2_8 VSS rhigh w=2u l=150u b=0
XRFP2_9 RFP2_8 FP2 VSS rhigh w=2u l=150u b=0
XRFP3_1 FP2 RFP3_1 VSS rhigh w=2u l=150u b=0
XRFP3_2 RFP3_1 RFP3_2 VSS rhigh w=2u l=150u b=0
XRFP3_3 RFP3_2 RFP3_3 VSS rhigh w=2u l=150u b=0
XRFP3_4 RFP3_3 RFP3_4 VSS rhigh w=2u l=150u b=0
XRFP3_5 RFP3_4 RFP3_5 VSS rhigh w=2u l=150u b=0
XRFP3_6 RFP3_5 RFP3_6 VSS rhigh w=2u l=150u b=0
XRFP3_7 RFP3_6 RFP3_7 VSS rhigh w=2u l=150u b=0
XRFP3_8 RFP3_7 RFP3_8 VSS rhigh w=2u l=150u b=0
XRFP3_9 RFP3_8 FP3 VSS rhigh w=2u l=150u b=0
XRFP4_1 FP3 RFP4_1 VSS rhigh w=2u l=150u b=0
XRFP4_2 RFP4_1 RFP4_2 VSS rhigh w=2u l=150u b=0
XRFP4_3 RFP4_2 RFP4_3 VSS rhigh w=2u l=150u b=0
XRFP4_4 RFP4_3 RFP4_4 VSS rhigh w=2u l=150u b=0
XRFP4_5 RFP4_4 RFP4_5 VSS rhigh w=2u l=150u b=0
XRFP4_6 RFP4_5 RFP4_6 VSS rhigh w=2u l=150u b=0
XRFP4_7 RFP4_6 RFP4_7 VSS rhigh w=2u l=150u b=0
XRFP4_8 RFP4_7 RFP4_8 VSS rhigh w=2u l=150u b=0
XRFP4_9 RFP4_8 REF VSS rhigh w=2u l=150u b=0
XRFN1_1 SN RFN1_1 VSS rhigh w=2u l=150u b=0
XRFN1_2 RFN1_1 RFN1_2 VSS rhigh w=2u l=150u b=0
XRFN1_3 RFN1_2 RFN1_3 VSS rhigh w=2u l=150u b=0
XRFN1_4 RFN1_3 RFN1_4 VSS rhigh w=2u l=150u b=0
XRFN1_5 RFN1_4 RFN1_5 VSS rhigh w=2u l=150u b=0
XRFN1_6 RFN1_5 RFN1_6 VSS rhigh w=2u l=150u b=0
XRFN1_7 RFN1_6 RFN1_7 VSS rhigh w=2u l=150u b=0
XRFN1_8 RFN1_7 RFN1_8 VSS rhigh w=2u l=150u b=0
XRFN1_9 RFN1_8 FN1 VSS rhigh w=2u l=150u b=0
XRFN2_1 FN1 RFN2_1 VSS rhigh w=2u l=150u b=0
XRFN2_2 RFN2_1 RFN2_2 VSS rhigh w=2u l=150u b=0
XRFN2_3 RFN2_2 RFN2_3 VSS rhigh w=2u l=150u b=0
XRFN2_4 RFN2_3 RFN2_4 VSS rhigh w=2u l=150u b=0
XRFN2_5 RFN2_4 RFN2_5 VSS rhigh w=2u l=150u b=0
XRFN2_6 RFN2_5 RFN2_6 VSS rhigh w=2u l=150u b=0
XRFN2_7 RFN2_6 RFN2_7 VSS rhigh w=2u l=150u b=0
XRFN2_8 RFN2_7 RFN2_8 VSS rhigh w=2u l=150u b=0
XRFN2_9 RFN2_8 FN2 VSS rhigh w=2u l=150u b=0
XRFN3_1 FN2 RFN3_1 VSS rhigh w=2u l=150u b=0
XRFN3_2 RFN3_1 RFN3_2 VSS rhigh w=2u l=150u b=0
XRFN3_3 RFN3_2 RFN3_3 VSS rhigh w=2u l=150u b=0
XRFN3_4 RFN3_3 RFN3_4 VSS rhigh w=2u l=150u b=0
XRFN3_5 RFN3_4 RFN3_5 VSS rhigh w=2u l=150u b=0
XRFN3_6 RFN3_5 RFN3_6 VSS rhigh w=2u l=150u b=0
XRFN3_7 RFN3_6 RFN3_7 VSS rhigh w=2u l=150u b=0
XRFN3_8 RFN3_7 RFN3_8 VSS rhigh w=2u l=150u b=0
XRFN3_9 RFN3_8 FN3 VSS rhigh w=2u l=150u b=0
XRFN4_1 FN3 RFN4_1 VSS rhigh w=2u l=150u b=0
XRFN4_2 RFN4_1 RFN4_2 VSS rhigh w=2u l=150u b=0
XRFN4_3 RFN4_2 RFN4_3 VSS rhigh w=2u l=150u b=0
XRFN4_4 RFN4_3 RFN4_4 VSS rhigh w=2u l=150u b=0
XRFN4_5 RFN4_4 RFN4_5 VSS rhigh w=2u l=150u b=0
XRFN4_6 RFN4_5 RFN4_6 VSS rhigh w=2u l=150u b=0
XRFN4_7 RFN4_6 RFN4_7 VSS rhigh w=2u l=150u b=0
XRFN4_8 RFN4_7 RFN4_8 VSS rhigh w=2u l=150u b=0
XRFN4_9 RFN4_8 OUT VSS rhigh w=2u l=150u b=0

* Filter capacitors, 52 pF and 34500 um2 a side as 40 units, tau 0.2 ms with
* 4 Mohm. The RANGE switch down needs 5.7 tau to reach 1% of the lower reading,
* so tau stays under 0.35 ms at ss_cold, where rhigh and cap_cmim are highest.
* bottom plates on the driven side, away from the summing nodes
XCFP_1 SP REF cap_cmim w=29.36u l=29.36u
XCFP_2 SP REF cap_cmim w=29.36u l=29.36u
XCFP_3 SP REF cap_cmim w=29.36u l=29.36u
XCFP_4 SP REF cap_cmim w=29.36u l=29.36u
XCFP_5 SP REF cap_cmim w=29.36u l=29.36u
XCFP_6 SP REF cap_cmim w=29.36u l=29.36u
XCFP_7 SP REF cap_cmim w=29.36u l=29.36u
XCFP_8 SP REF cap_cmim w=29.36u l=29.36u
XCFP_9 SP REF cap_cmim w=29.36u l=29.36u
XCFP_10 SP REF cap_cmim w=29.36u l=29.36u
XCFP_11 SP REF cap_cmim w=29.36u l=29.36u
XCFP_12 SP REF cap_cmim w=29.36u l=29.36u
XCFP_13 SP REF cap_cmim w=29.36u l=29.36u
XCFP_14 SP REF cap_cmim w=29.36u l=29.36u
XCFP_15 SP REF cap_cmim w=29.36u l=29.36u
XCFP_16 SP REF cap_cmim w=29.36u l=29.36u
XCFP_17 SP REF cap_cmim w=29.36u l=29.36u
XCFP_18 SP REF cap_cmim w=29.36u l=29.36u
XCFP_19 SP REF cap_cmim w=29.36u l=29.36u
XCFP_20 SP REF cap_cmim w=29.36u l=29.36u
XCFP_21 SP REF cap_cmim w=29.36u l=29.36u
XCFP_22 SP REF cap_cmim w=29.36u l=29.36u
XCFP_23 SP REF cap_cmim w=29.36u l=29.36u
XCFP_24 SP REF cap_cmim w=29.36u l=29.36u
XCFP_25 SP REF cap_cmim w=29.36u l=29.36u
XCFP_26 SP REF cap_cmim w=29.36u l=29.36u
XCFP_27 SP REF cap_cmim w=29.36u l=29.36u
XCFP_28 SP REF cap_cmim w=29.36u l=29.36u
XCFP_29 SP REF cap_cmim w=29.36u l=29.36u
XCFP_30 SP REF cap_cmim w=29.36u l=29.36u
XCFP_31 SP REF cap_cmim w=29.36u l=29.36u
XCFP_32 SP REF cap_cmim w=29.36u l=29.36u
XCFP_33 SP REF cap_cmim w=29.36u l=29.36u
XCFP_34 SP REF cap_cmim w=29.36u l=29.36u
XCFP_35 SP REF cap_cmim w=29.36u l=29.36u
XCFP_36 SP REF cap_cmim w=29.36u l=29.36u
XCFP_37 SP REF cap_cmim w=29.36u l=29.36u
XCFP_38 SP REF cap_cmim w=29.36u l=29.36u
XCFP_39 SP REF cap_cmim w=29.36u l=29.36u
XCFP_40 SP REF cap_cmim w=29.36u l=29.36u
XCFN_1 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_2 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_3 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_4 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_5 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_6 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_7 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_8 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_9 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_10 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_11 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_12 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_13 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_14 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_15 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_16 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_17 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_18 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_19 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_20 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_21 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_22 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_23 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_24 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_25 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_26 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_27 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_28 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_29 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_30 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_31 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_32 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_33 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_34 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_35 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_36 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_37 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_38 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_39 SN OUT cap_cmim w=29.36u l=29.36u
XCFN_40 SN OUT cap_cmim w=29.36u l=29.36u

* REF divider at 20 uA, stiff against the positive arm's pull towards GP,
* each side two 2u by 58u segments
XRDH_1 VDD RDH_1 VSS rhigh w=2u l=58u b=0
XRDH_2 RDH_1 REF VSS rhigh w=2u l=58u b=0
XRDL_1 REF RDL_1 VSS rhigh w=2u l=58u b=0
XRDL_2 RDL_1 VSS VSS rhigh w=2u l=58u b=0

* REF decoupling, 10 pF as eight units
XCREF_1 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_2 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_3 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_4 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_5 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_6 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_7 REF VSS cap_cmim w=28.95u l=28.95u
XCREF_8 REF VSS cap_cmim w=28.95u l=28.95u
.ends lpfnet
