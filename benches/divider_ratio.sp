yelta divider ratio: R2/R1 of the divider alone against its design ratio
* OUT at the supply, REF at ground, TAP open: the chain carries the same current in R2 and R1, so
* (OUT - TAP)/(TAP - REF) is R2/R1.

vout out 0 {vdd}
vref ref 0 0
xdiv out tap ref 0 yelta_divider

* the design ratio of ip/yelta_divider.spice: nine units plus the trim over one unit. The kit's rppd
* is rsh l/(w + 6 nm) plus 35 ohm um/w at each head, so at 260 ohm/sq a 2.4/180 um unit is
* 19451 + 29 = 19481 ohm and the 2.4/5.6 um trim 605 + 29 = 634 ohm: 9 + 634/19481 = 9.03256.
* The schematic's rppd model gives 9.03258 at tt on this bench (9.03255 at ss_cold, 9.03264 at
* ff_hot; the heads' share and the bias along the chain move it by 1e-5 at most).

* a resistive chain: node voltages to 1e-7, so the ratio reads to well under 1e-5
.option reltol=1e-7 vntol=1e-12
.control
save v(out) v(tap) v(ref)
op
let design_ratio = 9.03258
let ratio = (v(out) - v(tap))/(v(tap) - v(ref))
let ratio_error_pct = abs(100*(ratio/design_ratio - 1))
print ratio ratio_error_pct
.endc
.end
