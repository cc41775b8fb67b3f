yelta bias level: NB at 5 uA into IBIAS, enabled, and NB clamped in power-down
* NB is the diode's VGS (the filter carries no DC). Its range is the one the tails need:
* - at most 400 mV: the tails' drains sit at about 0.25 V at ss_cold, and a unit (two 30/10 um
*   in series) stays saturated while its overdrive NB - VT, plus about 2 kT/q for the lower
*   device's VDS and moderate inversion, stays under that less 50 mV of margin. The lv NMOS
*   threshold at ss, -40 C is near 0.24 V (the kit's PSP model, a 30/10 um device) and kT/q is
*   20 mV there: NB <= 0.24 + 0.25 - 0.05 - 0.04 = 0.40 V.
* - at least 200 mV: the lowest threshold, ff at 85 C, is near 0.10 V, and one unit (W/L = 1.5)
*   carries 5 uA in moderate inversion, about 0.15 V above its threshold, so the diode's VGS
*   cannot fall under about 0.25 V at any corner. NB under 0.2 V means the filter drops DC (a
*   1 uA leak across its 50 kohm) or more than one unit's width shares the 5 uA, and the
*   tails run under their 5 uA.
* clamp_mv is NB with EN = 0 and the 5 uA still flowing into IBIAS: the clamp holds it near 0,
* so every tail and sink is off.

* supply
vdd vdd 0 {vdd}

* enabled: the chip's 5 uA into IBIAS beside 10 Mohm, its source's output resistance; EN driven
* high through 1 kohm
ibias 0 ibias 5u
rbias ibias 0 10meg
ven ens 0 {vdd}
ren ens en 1k
xon vdd 0 ibias en nb eni yelta_bias

* power-down: the same source, EN pulled to 0 through 1 kohm
ibias_off 0 ibias_off 5u
rbias_off ibias_off 0 10meg
ren_off en_off 0 1k
xoff vdd 0 ibias_off en_off nb_off eni_off yelta_bias

* solver start as in the channel's benches: NB at a diode's VGS, gmin stepping first
.nodeset v(nb)=0.35 v(nb_off)=0
.option noopiter
.control
save v(nb) v(nb_off)
op
let nb_mv = 1e3*v(nb)
let clamp_mv = 1e3*v(nb_off)
print nb_mv clamp_mv
.endc
.end
