* ---------------------------------------------------------------------------
* window_comp.spice  --  common-mode window comparator
* ---------------------------------------------------------------------------

.subckt window_comp VDD VSS OUTP OUTN VCM VBN ABOVE BELOW

* ---------------------------------------------------------------------------
* Threshold resistors
* ---------------------------------------------------------------------------

* Every threshold resistor is the same 12 kohm unit, so the thresholds are
* ratios of unit counts and hold at every corner. SENSE is 3/8 of the output
* common mode, REF_HI is 23/60 of VCM and REF_LO is 22/60, which puts the
* thresholds at 184/180 and 176/180 of VCM (0.92 V and 0.88 V).
* The divided level of about 0.34 V leaves the pmos pairs their headroom
* at ss_cold.

* sense legs, 10 units each
XRLEGP1    OUTP        LEGP_1      VSS       sky130_fd_pr__res_high_po_0p69 l=24  $ 120 kohm a leg keeps the output load light
XRLEGP2    LEGP_1      LEGP_2      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP3    LEGP_2      LEGP_3      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP4    LEGP_3      LEGP_4      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP5    LEGP_4      LEGP_5      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP6    LEGP_5      LEGP_6      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP7    LEGP_6      LEGP_7      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP8    LEGP_7      LEGP_8      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP9    LEGP_8      LEGP_9      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGP10   LEGP_9      SENSE       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN1    OUTN        LEGN_1      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN2    LEGN_1      LEGN_2      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN3    LEGN_2      LEGN_3      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN4    LEGN_3      LEGN_4      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN5    LEGN_4      LEGN_5      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN6    LEGN_5      LEGN_6      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN7    LEGN_6      LEGN_7      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN8    LEGN_7      LEGN_8      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN9    LEGN_8      LEGN_9      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRLEGN10   LEGN_9      SENSE       VSS       sky130_fd_pr__res_high_po_0p69 l=24

* sense to ground, 3 units
XRSENSE1   SENSE       SENSE_1     VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRSENSE2   SENSE_1     SENSE_2     VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRSENSE3   SENSE_2     VSS         VSS       sky130_fd_pr__res_high_po_0p69 l=24

* reference string, 60 units, 1.3 uA from VCM
XRREF1     VCM         REF_1       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF2     REF_1       REF_2       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF3     REF_2       REF_3       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF4     REF_3       REF_4       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF5     REF_4       REF_5       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF6     REF_5       REF_6       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF7     REF_6       REF_7       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF8     REF_7       REF_8       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF9     REF_8       REF_9       VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF10    REF_9       REF_10      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF11    REF_10      REF_11      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF12    REF_11      REF_12      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF13    REF_12      REF_13      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF14    REF_13      REF_14      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF15    REF_14      REF_15      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF16    REF_15      REF_16      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF17    REF_16      REF_17      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF18    REF_17      REF_18      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF19    REF_18      REF_19      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF20    REF_19      REF_20      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF21    REF_20      REF_21      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF22    REF_21      REF_22      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF23    REF_22      REF_23      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF24    REF_23      REF_24      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF25    REF_24      REF_25      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF26    REF_25      REF_26      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF27    REF_26      REF_27      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF28    REF_27      REF_28      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF29    REF_28      REF_29      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF30    REF_29      REF_30      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF31    REF_30      REF_31      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF32    REF_31      REF_32      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF33    REF_32      REF_33      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF34    REF_33      REF_34      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF35    REF_34      REF_35      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF36    REF_35      REF_36      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF37    REF_36      REF_HI      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF38    REF_HI      REF_LO      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF39    REF_LO      REF_39      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF40    REF_39      REF_40      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF41    REF_40      REF_41      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF42    REF_41      REF_42      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF43    REF_42      REF_43      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF44    REF_43      REF_44      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF45    REF_44      REF_45      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF46    REF_45      REF_46      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF47    REF_46      REF_47      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF48    REF_47      REF_48      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF49    REF_48      REF_49      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF50    REF_49      REF_50      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF51    REF_50      REF_51      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF52    REF_51      REF_52      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF53    REF_52      REF_53      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF54    REF_53      REF_54      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF55    REF_54      REF_55      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF56    REF_55      REF_56      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF57    REF_56      REF_57      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF58    REF_57      REF_58      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF59    REF_58      REF_59      VSS       sky130_fd_pr__res_high_po_0p69 l=24
XRREF60    REF_59      VSS         VSS       sky130_fd_pr__res_high_po_0p69 l=24

* reference decoupling
* The pair's gate capacitance kicks the 170 kohm taps when a comparator
* switches. These capacitors hold the taps, which cuts about 1.5 ns of delay.
XCREFHI    REF_HI      VSS         sky130_fd_pr__cap_mim_m3_1 W=15 L=15  $ about 0.45 pF
XCREFLO    REF_LO      VSS         sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

XMBIASN    PBIAS       VBN         VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VBN consumer unit, 10 uA at tt
XMBIASP    PBIAS       PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, so the tails keep saturation at ss_cold

* ---------------------------------------------------------------------------
* Upper comparator (ABOVE)
* ---------------------------------------------------------------------------

* Two resistor-loaded preamplifiers come ahead of the high-gain stage.
* A pair with a mirror load alone saturates far from its trip point and
* needs about 40 ns to recover on a 0.5 mV/ns ramp.

* preamplifier 1
XMHITAIL1A HI_TAIL1    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ two units, 20 uA
XMHITAIL1B HI_TAIL1    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHIIN1L   HI_PRE1L    REF_HI      HI_TAIL1  HI_TAIL1  sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ small gate, little kick into the taps
XMHIIN1R   HI_PRE1R    SENSE       HI_TAIL1  HI_TAIL1  sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRHILOAD1L HI_PRE1L    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60  $ 60 kohm, gain near 7, output near 0.5 V
XRHILOAD1R HI_PRE1R    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60

* preamplifier 2
XMHITAIL2A HI_TAIL2    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHITAIL2B HI_TAIL2    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHIIN2L   HI_PRE2L    HI_PRE1L    HI_TAIL2  HI_TAIL2  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ short, light load on preamplifier 1
XMHIIN2R   HI_PRE2R    HI_PRE1R    HI_TAIL2  HI_TAIL2  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRHILOAD2L HI_PRE2L    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60
XRHILOAD2R HI_PRE2R    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60

* gain stage
XMHITAIL3A HI_TAIL3    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHITAIL3B HI_TAIL3    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMHIIN3L   HI_MIRROR   HI_PRE2L    HI_TAIL3  HI_TAIL3  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHIIN3R   HI_GAIN     HI_PRE2R    HI_TAIL3  HI_TAIL3  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHIMIRL   HI_MIRROR   HI_MIRROR   VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHIMIRR   HI_GAIN     HI_MIRROR   VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
XMHIINVP   ABOVE       HI_GAIN     VDD       VDD       sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHIINVN   ABOVE       HI_GAIN     VSS       VSS       sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Lower comparator (BELOW)
* ---------------------------------------------------------------------------

* preamplifier 1
XMLOTAIL1A LO_TAIL1    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOTAIL1B LO_TAIL1    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOIN1L   LO_PRE1L    SENSE       LO_TAIL1  LO_TAIL1  sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMLOIN1R   LO_PRE1R    REF_LO      LO_TAIL1  LO_TAIL1  sky130_fd_pr__pfet_01v8 W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRLOLOAD1L LO_PRE1L    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60
XRLOLOAD1R LO_PRE1R    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60

* preamplifier 2
XMLOTAIL2A LO_TAIL2    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOTAIL2B LO_TAIL2    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOIN2L   LO_PRE2L    LO_PRE1L    LO_TAIL2  LO_TAIL2  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOIN2R   LO_PRE2R    LO_PRE1R    LO_TAIL2  LO_TAIL2  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLOLOAD2L LO_PRE2L    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60
XRLOLOAD2R LO_PRE2R    VSS         VSS       sky130_fd_pr__res_high_po_0p35 l=60

* gain stage
XMLOTAIL3A LO_TAIL3    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOTAIL3B LO_TAIL3    PBIAS       VDD       VDD       sky130_fd_pr__pfet_01v8 W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMLOIN3L   LO_MIRROR   LO_PRE2L    LO_TAIL3  LO_TAIL3  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOIN3R   LO_GAIN     LO_PRE2R    LO_TAIL3  LO_TAIL3  sky130_fd_pr__pfet_01v8 W=4 L=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLOMIRL   LO_MIRROR   LO_MIRROR   VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLOMIRR   LO_GAIN     LO_MIRROR   VSS       VSS       sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
XMLOINVP   BELOW       LO_GAIN     VDD       VDD       sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLOINVN   BELOW       LO_GAIN     VSS       VSS       sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------

CW1   SENSE       VSS 3f
CW2   REF_HI      VSS 3f
CW3   REF_LO      VSS 3f
CW4   PBIAS       VSS 5f
CW5   HI_TAIL1    VSS 2f
CW6   HI_PRE1L    VSS 2f
CW7   HI_PRE1R    VSS 2f
CW8   HI_TAIL2    VSS 2f
CW9   HI_PRE2L    VSS 2f
CW10  HI_PRE2R    VSS 2f
CW11  HI_TAIL3    VSS 2f
CW12  HI_MIRROR   VSS 2f
CW13  HI_GAIN     VSS 2f
CW14  LO_TAIL1    VSS 2f
CW15  LO_PRE1L    VSS 2f
CW16  LO_PRE1R    VSS 2f
CW17  LO_TAIL2    VSS 2f
CW18  LO_PRE2L    VSS 2f
CW19  LO_PRE2R    VSS 2f
CW20  LO_TAIL3    VSS 2f
CW21  LO_MIRROR   VSS 2f
CW22  LO_GAIN     VSS 2f

.ends window_comp
