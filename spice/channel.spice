* ------------------------------------------------------------------------------
* channel.spice        Ratio-to-rate channel top level, as drawn
* ------------------------------------------------------------------------------
.subckt channel VDD VSS VREF IREF PDA PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PULSE

XCORE   IREF PDA PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CINT IBS VREF VDD VSS  core
XINT    CINT VTH RSTB VREF VSS                                          integrator
XCMP    VTH CINT TRIP IBS VDD VSS                                       comparator
XSHOT   TRIP RSTB PULSE VDD VSS                                         oneshot
.ends channel
