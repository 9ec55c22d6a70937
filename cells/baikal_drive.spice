* ---------------------------------------------------------------------------
* baikal_drive.spice  --  analog top of the ADC driver
* ---------------------------------------------------------------------------

.subckt baikal_drive VDD VSS INP INN OUTP OUTN VCM CLAMP ABOVE BELOW PD GAIN

* PD reaches the bias and the window comparator, and the core has no
* switch of its own. With VBP and VBP2 at VDD, VCTL and the slow-path
* capacitor rest where the VCTL diode sinks the error pair's leakage (0.3
* to 0.5 V), and the loads hold A1P and A1N near VSS. The wake therefore
* starts from the low-rail state, which holds no latch.
XBIAS  VDD VSS VBP VBN VBP2 PD cgm_bias

* loop-break pairs joined: FBP-GP, FBN-GN, VCTL_OUT-VCTL_IN
XCORE  VDD VSS INP INN OUTP OUTN VCM VBP VBP2 FBP FBN FBP FBN
+      VCTL VCTL A1P A1N GAIN driver_core

XWIN   VDD VSS OUTP OUTN VCM VBN ABOVE BELOW PD window_comp
XCLAMP VDD VSS OUTP OUTN A1P A1N CLAMP out_clamp

.ends baikal_drive
