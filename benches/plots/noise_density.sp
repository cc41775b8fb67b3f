yelta noise density: input-referred density 0.1 Hz to 1 MHz, amplifier alone and with the bridge's own noise
.include ip/core.spice
.include ip/yelta.spice

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms, noiseless (bridge=0) as in the noise row, then noisy (bridge=1)
.param bridge=0
vbr vbr 0 {vdd}
rb1 vbr bp 5k noisy={bridge}
rb2 bp 0 5k noisy={bridge}
rb3 vbr bn 5k noisy={bridge}
rb4 bn 0 5k noisy={bridge}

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

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(xdut.nb)=0.35
.option noopiter

.control
* the density at 40 points a decade (noise1, its integral noise2), then at 160 (noise3, noise4):
* the plot's integrals from the two agree where the sweep has converged. ngspice's own integral
* of the band, printed beside, moves with the step: it reads high at 40 points a decade
noise v(out,ref) vdm dec 40 0.1 1meg
noise v(out,ref) vdm dec 160 0.1 1meg
let wide_40_nv = 1e9*noise2.inoise_total
let wide_160_nv = 1e9*noise4.inoise_total
let vn_10k_nv = 1e9*noise1.inoise_spectrum[200]
print vn_10k_nv wide_40_nv wide_160_nv

* the bridge's four arms made noisy (noise5, noise6): what they add at 10 kHz, point 200
alterparam bridge=1
reset
noise v(out,ref) vdm dec 40 0.1 1meg
let wide_bridge_nv = 1e9*noise6.inoise_total
let bridge_10k_nv = 1e9*sqrt(noise5.inoise_spectrum[200]^2 - noise1.inoise_spectrum[200]^2)
print bridge_10k_nv wide_bridge_nv

* one plot each, renamed: the first write replaces an old file, the others append
setplot noise1
let amplifier = inoise_spectrum
write noise_density.raw amplifier
set appendwrite
setplot noise3
let amplifier_fine = inoise_spectrum
write noise_density.raw amplifier_fine
setplot noise5
let with_bridge = inoise_spectrum
write noise_density.raw with_bridge
.endc
.end
