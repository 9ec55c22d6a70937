* ---------------------------------------------------------------------------
* pair.sp  --  one NMOS and one PMOS on known pin voltages
* ---------------------------------------------------------------------------

.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice

* ---------------------------------------------------------------------------
* Cells
* ---------------------------------------------------------------------------

* Every pin is driven by a source, so the sizes set no voltage.
.subckt well VDD A W
XMP      A    0    VDD  W    sky130_fd_pr__pfet_01v8 W=1 L=0.15   $ any size
VW       W    0    1.25
.ends well

.subckt pair VDD BN A
XMN      A    GN   SN
+                  BN   sky130_fd_pr__nfet_01v8 W=1 L=0.15   $ any size
VGN      GN   0    pwl(0 1.9  4n 1.9  5n 2.0  6n 1.9)
VSN      SN   0    0.2
XWELL    VDD  A    W    well
.ends pair

* outside the chosen cells, apart from XMTOP
.subckt other VDD HI
XMTOP    VDD  0    0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15   $ any size
XMSKIP   HI   0    0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15   $ any size
.ends other

* ---------------------------------------------------------------------------
* Top level
* ---------------------------------------------------------------------------

VDD      vdd  0    1.5
VA       a    0    1.1
VBN      bn   0    0.5
VSUB     sub  0    1.6
VHI      hi   0    2.5

XPAIR    vdd  bn   a    pair
XOTHER   vdd  hi   other
XMOUT    hi   0    0    0    sky130_fd_pr__nfet_01v8 W=1 L=0.15   $ any size

.control
set num_threads=1
tran 0.1n 10n
write pair.raw
set filetype=ascii
write pair_ascii.raw
.endc

.end
