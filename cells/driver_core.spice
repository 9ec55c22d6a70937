* ---------------------------------------------------------------------------
* driver_core.spice  --  amplifier, CMFB and feedback network
* ---------------------------------------------------------------------------

.subckt driver_core VDD VSS INP INN OUTP OUTN VCM VBP VBP2 FBP FBN GP GN
+ VCTL_OUT VCTL_IN A1P A1N

XOTA  VDD VSS GP GN A1P A1N OUTP OUTN VBP VBP2 VCTL_IN VCS ota
XCMFB VDD VSS OUTP OUTN VCM VBP VCTL_OUT VCTL_IN VCS cmfb

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------

* RIN + 50 ohm source = RF, gain -1
XRINP INP  FBP  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRINN INN  FBN  VSS sky130_fd_pr__res_high_po_1p41 l=2.92
XRFP  OUTP FBP  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRFN  OUTN FBN  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* RSH = RF sets the summing nodes at 0.4 V for PMOS headroom at ss_cold
XRSHP FBP  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRSHN FBN  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=3.14

.ends driver_core
