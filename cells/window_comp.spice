* ---------------------------------------------------------------------------
* window_comp.spice  --  common-mode window comparator
* ---------------------------------------------------------------------------

.subckt window_comp VDD VSS OUTP OUTN VCM VBN ABOVE BELOW PD

* ---------------------------------------------------------------------------
* Threshold resistors
* ---------------------------------------------------------------------------

* Each string is built of one unit, so the thresholds are ratios of unit
* counts and hold at every corner. SENSE is 60/62 of the output common mode,
* REF_HI is 61/62 of VCM and REF_LO is 59/62, which puts the thresholds at
* 61/60 and 59/60 of VCM (0.915 V and 0.885 V). The divided levels lie close
* to their sources, so a unit's mismatch moves them by a twentieth of its
* own error or less, and the pair offsets reach the outputs times 62/60.

* sense legs, 4 units each
XRLEGP1    OUTP        LEGP_1      VSS       sky130_fd_pr__res_high_po_1p41 l=11  $ about 2.8 kohm, wide for leg matching
XRLEGP2    LEGP_1      LEGP_2      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRLEGP3    LEGP_2      LEGP_3      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRLEGP4    LEGP_3      SENSE       VSS       sky130_fd_pr__res_high_po_1p41 l=11

XRLEGN1    OUTN        LEGN_1      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRLEGN2    LEGN_1      LEGN_2      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRLEGN3    LEGN_2      LEGN_3      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRLEGN4    LEGN_3      SENSE       VSS       sky130_fd_pr__res_high_po_1p41 l=11

* sense to ground, 60 units
XRSENSE1   SENSE       SENSE_1     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE2   SENSE_1     SENSE_2     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE3   SENSE_2     SENSE_3     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE4   SENSE_3     SENSE_4     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE5   SENSE_4     SENSE_5     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE6   SENSE_5     SENSE_6     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE7   SENSE_6     SENSE_7     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE8   SENSE_7     SENSE_8     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE9   SENSE_8     SENSE_9     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE10  SENSE_9     SENSE_10    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE11  SENSE_10    SENSE_11    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE12  SENSE_11    SENSE_12    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE13  SENSE_12    SENSE_13    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE14  SENSE_13    SENSE_14    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE15  SENSE_14    SENSE_15    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE16  SENSE_15    SENSE_16    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE17  SENSE_16    SENSE_17    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE18  SENSE_17    SENSE_18    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE19  SENSE_18    SENSE_19    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE20  SENSE_19    SENSE_20    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE21  SENSE_20    SENSE_21    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE22  SENSE_21    SENSE_22    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE23  SENSE_22    SENSE_23    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE24  SENSE_23    SENSE_24    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE25  SENSE_24    SENSE_25    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE26  SENSE_25    SENSE_26    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE27  SENSE_26    SENSE_27    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE28  SENSE_27    SENSE_28    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE29  SENSE_28    SENSE_29    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE30  SENSE_29    SENSE_30    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE31  SENSE_30    SENSE_31    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE32  SENSE_31    SENSE_32    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE33  SENSE_32    SENSE_33    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE34  SENSE_33    SENSE_34    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE35  SENSE_34    SENSE_35    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE36  SENSE_35    SENSE_36    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE37  SENSE_36    SENSE_37    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE38  SENSE_37    SENSE_38    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE39  SENSE_38    SENSE_39    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE40  SENSE_39    SENSE_40    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE41  SENSE_40    SENSE_41    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE42  SENSE_41    SENSE_42    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE43  SENSE_42    SENSE_43    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE44  SENSE_43    SENSE_44    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE45  SENSE_44    SENSE_45    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE46  SENSE_45    SENSE_46    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE47  SENSE_46    SENSE_47    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE48  SENSE_47    SENSE_48    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE49  SENSE_48    SENSE_49    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE50  SENSE_49    SENSE_50    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE51  SENSE_50    SENSE_51    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE52  SENSE_51    SENSE_52    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE53  SENSE_52    SENSE_53    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE54  SENSE_53    SENSE_54    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE55  SENSE_54    SENSE_55    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE56  SENSE_55    SENSE_56    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE57  SENSE_56    SENSE_57    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE58  SENSE_57    SENSE_58    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE59  SENSE_58    SENSE_59    VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRSENSE60  SENSE_59    VSS         VSS       sky130_fd_pr__res_high_po_1p41 l=11

* reference string, 62 units, 5 uA from VCM
XRREF1     VCM         REF_HI      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF2     REF_HI      REF_MID     VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF3     REF_MID     REF_LO      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF4     REF_LO      REF_1       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF5     REF_1       REF_2       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF6     REF_2       REF_3       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF7     REF_3       REF_4       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF8     REF_4       REF_5       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF9     REF_5       REF_6       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF10    REF_6       REF_7       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF11    REF_7       REF_8       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF12    REF_8       REF_9       VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF13    REF_9       REF_10      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF14    REF_10      REF_11      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF15    REF_11      REF_12      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF16    REF_12      REF_13      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF17    REF_13      REF_14      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF18    REF_14      REF_15      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF19    REF_15      REF_16      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF20    REF_16      REF_17      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF21    REF_17      REF_18      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF22    REF_18      REF_19      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF23    REF_19      REF_20      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF24    REF_20      REF_21      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF25    REF_21      REF_22      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF26    REF_22      REF_23      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF27    REF_23      REF_24      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF28    REF_24      REF_25      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF29    REF_25      REF_26      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF30    REF_26      REF_27      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF31    REF_27      REF_28      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF32    REF_28      REF_29      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF33    REF_29      REF_30      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF34    REF_30      REF_31      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF35    REF_31      REF_32      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF36    REF_32      REF_33      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF37    REF_33      REF_34      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF38    REF_34      REF_35      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF39    REF_35      REF_36      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF40    REF_36      REF_37      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF41    REF_37      REF_38      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF42    REF_38      REF_39      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF43    REF_39      REF_40      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF44    REF_40      REF_41      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF45    REF_41      REF_42      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF46    REF_42      REF_43      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF47    REF_43      REF_44      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF48    REF_44      REF_45      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF49    REF_45      REF_46      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF50    REF_46      REF_47      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF51    REF_47      REF_48      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF52    REF_48      REF_49      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF53    REF_49      REF_50      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF54    REF_50      REF_51      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF55    REF_51      REF_52      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF56    REF_52      REF_53      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF57    REF_53      REF_54      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF58    REF_54      REF_55      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF59    REF_55      REF_56      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF60    REF_56      REF_57      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF61    REF_57      REF_58      VSS       sky130_fd_pr__res_high_po_1p41 l=11
XRREF62    REF_58      VSS         VSS       sky130_fd_pr__res_high_po_1p41 l=11

* reference decoupling
* The pair's gate capacitance kicks the taps when a comparator switches.
* These capacitors hold them.
XCREFHI    REF_HI      VSS         sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ about 0.45 pF
XCREFLO    REF_LO      VSS         sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

XMBIASN    PBIAS       VBN         VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.29 pd=4.58 ps=2.29  $ VBN consumer unit, 10 uA at tt
XMBIASP    PBIAS       PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMBIASM    NBIAS       PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=10 ad=5.8 as=5.8 pd=42.9 ps=42.9
XMBIASD    NBIAS       NBIAS       VSS       VSS       sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ wide, so the tails need little headroom

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------

* VBN at VSS stops the mirrors and the current-source tails, but the
* second preamplifiers have resistor tails that would conduct more with
* their gates at VDD, so each tail gets a series switch. The mirror gates
* are held at their rails and both gain nodes at VDD, so ABOVE and BELOW
* are low. A gain node held at VSS instead would draw about 120 uA from the
* mirror diode through both gain stage devices, whose gates sit at VDD.
XMPDINVP   PD_B        PD          VDD       VDD       sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.34 as=0.195 pd=2.68 ps=1.39
XMPDINVN   PD_B        PD          VSS       VSS       sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.17 as=0.0975 pd=1.68 ps=0.89
XMPDPB     PBIAS       PD_B        VDD       VDD       sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81
XMPDNB     NBIAS       PD          VSS       VSS       sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81

* ---------------------------------------------------------------------------
* Upper comparator (ABOVE)
* ---------------------------------------------------------------------------

* Three nmos stages follow the divided levels. Stages 1 and 2 have
* resistor loads with a gain near 7 and no high-impedance node, so the chain
* recovers quickly from far beyond its trip point.

* preamplifier 1
XMHITAIL1  HI_TAIL1    NBIAS       VSS       VSS       sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 16 fingers of 4 um, 40 uA
XMHIIN1L   HI_PRE1L    SENSE       HI_TAIL1  VSS       sky130_fd_pr__nfet_01v8 W=30 L=1.4 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4  $ 42 um2 for about 0.75 mV of offset, 8 fingers in common centroid
XMHIIN1R   HI_PRE1R    REF_HI      HI_TAIL1  VSS       sky130_fd_pr__nfet_01v8 W=30 L=1.4 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XRHILOAD1L HI_PRE1L    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=30  $ 14 kohm, wide for load matching
XRHILOAD1R HI_PRE1R    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=30

* preamplifier 2
* The resistor tail sets the current from the level of preamplifier 1. The
* load drop must exceed the mirror's Vsg less the gain stage pair's Vth, or
* the mirror-side pair enters triode and pulls both thresholds inward. That
* need is largest at 1.62 V and -40 C, where the mirror node sits near 0.4 V.
XRHITAIL2  HI_TAIL2    HI_TAIL2S   VSS       sky130_fd_pr__res_high_po_0p69 l=30  $ about 40 uA
XMHITAIL2S HI_TAIL2S   PD_B        VSS       VSS       sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.36 as=0.78 pd=8.68 ps=4.39  $ power-down switch, about 1 % of the tail resistor at ss_cold
XMHIIN2L   HI_PRE2L    HI_PRE1L    HI_TAIL2  VSS       sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  $ 4 um2, offset divided by the first gain
XMHIIN2R   HI_PRE2R    HI_PRE1R    HI_TAIL2  VSS       sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRHILOAD2L HI_PRE2L    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=68  $ 31 kohm, drop of 0.48 to 0.9 V
XRHILOAD2R HI_PRE2R    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=68

* gain stage
XMHITAIL3  HI_TAIL3    NBIAS       VSS       VSS       sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ as the preamplifier 1 tail, 40 uA
XMHIIN3L   HI_GAIN     HI_PRE2L    HI_TAIL3  VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87  $ narrow, its Vgs keeps the tail in saturation
XMHIIN3R   HI_MIRROR   HI_PRE2R    HI_TAIL3  VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87
XMHIMIRL   HI_GAIN     HI_MIRROR   VDD       VDD       sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ wide, so the pair keeps its Vds at ss_cold
XMHIMIRR   HI_MIRROR   HI_MIRROR   VDD       VDD       sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* output inverter
* The feedback resistor around the inverter holds the gain node near the
* inverter's trip point, so the node no longer slews rail to rail through
* its wire capacitance. The inverter still switches where the gain stage
* balances, which keeps the thresholds. The resistor is switched off in
* power-down, where it would carry VDD/62 kohm.
XMHIPD     HI_GAIN     PD_B        VDD       VDD       sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81  $ ABOVE low in power-down
XMHIINVP   ABOVE       HI_GAIN     VDD       VDD       sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.78 as=0.78 pd=5.56 ps=5.56  $ four fingers, loop gain of the feedback
XMHIINVN   ABOVE       HI_GAIN     VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=4 ad=0.39 as=0.39 pd=3.56 ps=3.56
XRHIFB1    HI_GAIN     HI_FBA      VSS       sky130_fd_pr__res_high_po_0p69 l=45  $ three units, about 62 kohm
XRHIFB2    HI_FBA      HI_FBB      VSS       sky130_fd_pr__res_high_po_0p69 l=45
XRHIFB3    HI_FBB      HI_FB       VSS       sky130_fd_pr__res_high_po_0p69 l=45
XMHIFBN    HI_FB       PD_B        ABOVE     VSS       sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback switch, a few kohm against the resistor
XMHIFBP    HI_FB       PD          ABOVE     VDD       sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------------------
* Lower comparator (BELOW)
* ---------------------------------------------------------------------------

* preamplifier 1
XMLOTAIL1  LO_TAIL1    NBIAS       VSS       VSS       sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMLOIN1L   LO_PRE1L    REF_LO      LO_TAIL1  VSS       sky130_fd_pr__nfet_01v8 W=30 L=1.4 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XMLOIN1R   LO_PRE1R    SENSE       LO_TAIL1  VSS       sky130_fd_pr__nfet_01v8 W=30 L=1.4 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4
XRLOLOAD1L LO_PRE1L    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=30
XRLOLOAD1R LO_PRE1R    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=30

* preamplifier 2
XRLOTAIL2  LO_TAIL2    LO_TAIL2S   VSS       sky130_fd_pr__res_high_po_0p69 l=30
XMLOTAIL2S LO_TAIL2S   PD_B        VSS       VSS       sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.36 as=0.78 pd=8.68 ps=4.39
XMLOIN2L   LO_PRE2L    LO_PRE1L    LO_TAIL2  VSS       sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMLOIN2R   LO_PRE2R    LO_PRE1R    LO_TAIL2  VSS       sky130_fd_pr__nfet_01v8 W=4 L=1 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XRLOLOAD2L LO_PRE2L    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=68
XRLOLOAD2R LO_PRE2R    VDD         VSS       sky130_fd_pr__res_high_po_0p69 l=68

* gain stage
XMLOTAIL3  LO_TAIL3    NBIAS       VSS       VSS       sky130_fd_pr__nfet_01v8 W=64 L=1 nf=16 ad=9.28 as=9.28 pd=68.64 ps=68.64
XMLOIN3L   LO_GAIN     LO_PRE2L    LO_TAIL3  VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87
XMLOIN3R   LO_MIRROR   LO_PRE2R    LO_TAIL3  VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=2 ad=0.29 as=0.435 pd=2.58 ps=3.87
XMLOMIRL   LO_GAIN     LO_MIRROR   VDD       VDD       sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMLOMIRR   LO_MIRROR   LO_MIRROR   VDD       VDD       sky130_fd_pr__pfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.32 pd=17.16 ps=17.16

* output inverter
XMLOPD     LO_GAIN     PD_B        VDD       VDD       sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1428 as=0.0819 pd=1.52 ps=0.81  $ BELOW low in power-down
XMLOINVP   BELOW       LO_GAIN     VDD       VDD       sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=4 ad=0.78 as=0.78 pd=5.56 ps=5.56
XMLOINVN   BELOW       LO_GAIN     VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=4 ad=0.39 as=0.39 pd=3.56 ps=3.56
XRLOFB1    LO_GAIN     LO_FBA      VSS       sky130_fd_pr__res_high_po_0p69 l=45
XRLOFB2    LO_FBA      LO_FBB      VSS       sky130_fd_pr__res_high_po_0p69 l=45
XRLOFB3    LO_FBB      LO_FB       VSS       sky130_fd_pr__res_high_po_0p69 l=45
XMLOFBN    LO_FB       PD_B        BELOW     VSS       sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLOFBP    LO_FB       PD          BELOW     VDD       sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends window_comp
