* ============================================================================
* comparator.spice: preamplifier followed by StrongARM latch
* ============================================================================

.subckt comparator vdda vssa inp inn clk nb nb_x speed_b q
xpre    vdda  vssa  inp  inn  nb  nb_x  speed_b  outp  outn  preamp
xlat    vdda  vssa  clk  outp outn  q  latch
.ends comparator
