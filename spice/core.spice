* ------------------------------------------------------------------------------
* core.spice           Input mirrors, translinear loop, trim DAC, bias
* ------------------------------------------------------------------------------
.subckt core IREF PDA PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CINT IBS VREF VDD VSS

* reference and trim
XDAC    IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SUM VGI VCN VREF VDD VSS  trim_dac
XBIAS   VGI VCN VBP IBS VREF VDD VSS                                 bias

* photocurrent mirrors
XMIRA   PDA IA VCN VREF VSS                                          pd_mirror
XMIRB   PDB IB VCN VREF VSS                                          pd_mirror

* translinear loop and output mirror
XLOOP   SUM IB IA CINT VREF VDD VSS VCN VBP                          tl_loop

.ends core
