* ------------------------------------------------------------------------------
* detector_tb.spice    Integrator, comparator and one-shot as in the channel
* ------------------------------------------------------------------------------
* The including deck sets iramp and places the integrator. VCMP carries the
* comparator's supply current alone.

.param iramp=10n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

VDDSRC   supply    0         {vdd}
RVDD     supply    vdd       1
RVSS     vss       0         1
VCMP     vdd       vddcmp    0
VREFSRC  vref_src  0         {vref}
RREF     vref_src  vref      1k
CREF     vref      vss       100n

* ------------------------------------------------------------------------------
* Comparator bias from the core's own chain
* ------------------------------------------------------------------------------

* IREF enters the trim DAC at code 15, and the bias block's cascoded sink
* takes IBS. SUM is held at its level in the channel.
VCLEAN   clean     0         1.2
IIREF    clean     iref      10n
RIREF    iref      vss       10G
CIREF    iref      vss       2p
VSUM     sum       vss       0.49
XDAC     iref vss vdd vdd vdd vdd sum vgi vcn vref vdd vss  trim_dac
XBIAS    vgi vcn vbp ibs vref vdd vss                      bias

* ------------------------------------------------------------------------------
* Ramp current
* ------------------------------------------------------------------------------

* The output mirror is a current sink with about 10 fF of drain.
IRAMP    cint      vss       {iramp}
RRAMP    cint      vss       100G
XCDRAIN  cint      vss       cparasitic c=10f

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

XCMP     vth cint trip ibs vddcmp vss                      comparator
XSHOT    trip rstb pulse vdd vss                           oneshot
CPULSE   pulse     vss       50f

XWCINT   cint      vss       cparasitic c=10f
XWVTH    vth       vss       cparasitic c=5f
XWIBS    ibs       vss       cparasitic c=15f
XWTRIP   trip      vss       cparasitic c=5f
XWRSTB   rstb      vss       cparasitic c=10f
XWPULSE  pulse     vss       cparasitic c=10f
XWVREF   vref      vss       cparasitic c=30f
XWVDD    vdd       vss       cparasitic c=30f

.ic v(cint)=0.9
