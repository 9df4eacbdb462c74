* ------------------------------------------------------------------------------
* channel_loaded.spice Channel top level with estimated wire loads
* ------------------------------------------------------------------------------
.subckt channel VDD VSS VREF IREF PDA PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PULSE

XCORE   IREF PDA PDB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CINT IBS VREF VDD VSS  core
XINT    CINT VTH RSTB VREF VSS                                          integrator
XCMP    VTH CINT TRIP IBS VDD VSS                                       comparator
XSHOT   TRIP RSTB PULSE VDD VSS                                         oneshot

* Wire loads of the nets between blocks, from the channel macro's extraction
* (make extract) less the blocks' own extractions, rounded up to the next fF.
* The macro's layout replaces them wherever the macro is simulated.
XWCINT  CINT   VSS  cparasitic c=8f
XWVTH   VTH    VSS  cparasitic c=1f
XWIBS   IBS    VSS  cparasitic c=20f
XWTRIP  TRIP   VSS  cparasitic c=10f
XWRSTB  RSTB   VSS  cparasitic c=15f
XWPULSE PULSE  VSS  cparasitic c=2f
XWVREF  VREF   VSS  cparasitic c=30f
XWVDD   VDD    VSS  cparasitic c=27f
XWTRIM4 TRIM4  VSS  cparasitic c=14f
XWTRIM3 TRIM3  VSS  cparasitic c=20f
XWTRIM2 TRIM2  VSS  cparasitic c=20f
XWTRIM1 TRIM1  VSS  cparasitic c=20f
XWTRIM0 TRIM0  VSS  cparasitic c=14f
.ends channel
