yelta core offset: systematic input offset of the core alone as a unity follower
.include ip/yelta_bias.spice

* supply
vdd vdd 0 {vdd}

* inputs and reference tied at mid-supply, so OUT - REF is the offset
vmid ref 0 {vdd/2}

* bias as in the channel: 5 uA into the reference diode
ibias 0 ibias 5u
rbias ibias 0 10meg
* enabled: EN driven high through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
xbias vdd 0 ibias en nb eni yelta_bias

* test mode: CT in, FB on OUT
vton ton 0 {vdd}
vtonb tonb 0 0

* load: the next ADC's sampling capacitor
xcl out 0 cap_cmim w=36.5u l=36.5u

xcore vdd 0 nb ref ref out ref out ton tonb eni yelta_core

* solver start as in the channel's benches: NB at a diode's VGS, gmin stepping first, against the
* false point with NB run to -1e13 V through the bias filter's rppd
.nodeset v(nb)=0.35
.option reltol=1e-6 vntol=1e-10 noopiter
.control
save v(out) v(ref)
op
let vos_uv = 1e6*(v(out) - v(ref))
let vos_abs_uv = abs(vos_uv)
print vos_uv vos_abs_uv
.endc
.end
