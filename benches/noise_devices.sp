yelta noise by device: the noise bench with the core split into its device groups, on the schematic
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms, noiseless, so that only the amplifier is measured
vbr vbr 0 {vdd}
rb1 vbr bp 5k noisy=0
rb2 bp 0 5k noisy=0
rb3 vbr bn 5k noisy=0
rb4 bn 0 5k noisy=0

* differential source, split evenly between the bridge outputs: inoise is per volt of INP - INN
vdm dm 0 dc 0 ac 1
eip inp bp dm 0 0.5
ein inn bn dm 0 -0.5

* reference through 50 ohm, bias current beside 10 Mohm
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg

* normal mode, TM held low through 1 kohm
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

xdut vdd 0 inp inn ref ibias tm en out test yelta

.control
noise v(out,ref) vdm lin 1 10k 10k 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let vn_10k_nv = 1e9*inoise_spectrum
print vn_10k_nv

* contributions, squared at OUT, referred to the input by the same gain
let pair_a = onoise_n.xdut.xcore.xdda.xma1.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xma2.nsg13_lv_nmos^2
let pair_b = onoise_n.xdut.xcore.xdda.xmb1.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xmb2.nsg13_lv_nmos^2
let loads = onoise_n.xdut.xcore.xdda.xmp3.nsg13_lv_pmos^2 + onoise_n.xdut.xcore.xdda.xmp4.nsg13_lv_pmos^2
let tails = onoise_n.xdut.xcore.xdda.xmta1_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xmta1_lower.nsg13_lv_nmos^2
let tails = tails + onoise_n.xdut.xcore.xdda.xmta2_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xmta2_lower.nsg13_lv_nmos^2
let tails = tails + onoise_n.xdut.xcore.xdda.xmtb1_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xmtb1_lower.nsg13_lv_nmos^2
let tails = tails + onoise_n.xdut.xcore.xdda.xmtb2_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xdda.xmtb2_lower.nsg13_lv_nmos^2
let stage2 = onoise_n.xdut.xcore.xstage2.xmp5.nsg13_lv_pmos^2 + onoise_n.xdut.xcore.xstage2.xmn8.nsg13_lv_nmos^2
let stage2 = stage2 + onoise_n.xdut.xcore.xstage2.xmn7_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xstage2.xmn7_lower.nsg13_lv_nmos^2
let stage2 = stage2 + onoise_n.xdut.xcore.xstage2.xrz.nr1^2
let divider = onoise_n.xdut.xdivider.xr1.nr1^2 + onoise_n.xdut.xdivider.xr2a.nr1^2
let divider = divider + onoise_n.xdut.xdivider.xr2b.nr1^2 + onoise_n.xdut.xdivider.xr2c.nr1^2
let divider = divider + onoise_n.xdut.xdivider.xr2d.nr1^2 + onoise_n.xdut.xdivider.xr2e.nr1^2
let divider = divider + onoise_n.xdut.xdivider.xr2f.nr1^2 + onoise_n.xdut.xdivider.xr2g.nr1^2
let divider = divider + onoise_n.xdut.xdivider.xr2h.nr1^2 + onoise_n.xdut.xdivider.xr2i.nr1^2
let divider = divider + onoise_n.xdut.xdivider.xr2t.nr1^2
let tg_n = onoise_n.xdut.xtestmode.xtnn.nsg13_lv_nmos^2 + onoise_n.xdut.xtestmode.xtnp.nsg13_lv_pmos^2
let bias = onoise_n.xdut.xbias.xmn0_upper.nsg13_lv_nmos^2 + onoise_n.xdut.xbias.xmn0_lower.nsg13_lv_nmos^2
let bias = bias + onoise_n.xdut.xbias.xrf.nr1^2

* whatever no group names (CT switches, capacitor series resistance, bench resistors)
let other = onoise_spectrum^2 - pair_a - pair_b - loads - tails - stage2 - divider - tg_n - bias
let other = other*(other gt 0)

let vn_pair_a_nv = 1e9*sqrt(pair_a)/gain
let vn_pair_b_nv = 1e9*sqrt(pair_b)/gain
let vn_loads_nv = 1e9*sqrt(loads)/gain
let vn_tails_nv = 1e9*sqrt(tails)/gain
let vn_stage2_nv = 1e9*sqrt(stage2)/gain
let vn_divider_nv = 1e9*sqrt(divider)/gain
let vn_tg_n_nv = 1e9*sqrt(tg_n)/gain
let vn_bias_nv = 1e9*sqrt(bias)/gain
let vn_other_nv = 1e9*sqrt(other)/gain
print vn_pair_a_nv vn_pair_b_nv vn_loads_nv vn_tails_nv vn_stage2_nv
print vn_divider_nv vn_tg_n_nv vn_bias_nv vn_other_nv
.endc
.end
