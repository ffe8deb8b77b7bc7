* ============================================================================
* comparator.spice: preamplifier followed by StrongARM latch
* ============================================================================

.subckt comparator vdda vssa inp inn clk nb nb_x speed_b q
xpre    vdda  vssa  inp  inn  nb  nb_x  speed_b  outp  outn  preamp
xlat    vdda  vssa  clk  outp outn  q  latch

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
* The latch is placed beside the preamp (41.8 x 90.2 um and 44.8 x 54.7 um).
* outn has the longer way, about 50 um of 0.4 um metal 3 to inn, and outp is
* routed to the same length. Magic's sky130 rules give about 0.09 fF/um to
* the substrate (12.4 aF/um^2 and 41 aF/um of edge).
cwoutp  outp  vssa  4.5f
cwoutn  outn  vssa  4.5f
.ends comparator
