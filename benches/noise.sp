yelta noise: input-referred noise density at 10 kHz with the bridge noiseless, contributions by group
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

* solver start: from a cold start newton can run NB, which only gates and the bias filter's rppd
* load, to -1e13 V, where the resistor model's current saturates and a false point with OUT and O1
* near VSS converges (a few samples in 800 at -40 and 85 C). NB starts at a diode's VGS, and
* gmin stepping comes first
.nodeset v(xdut.nb)=0.35
.option noopiter

.control
noise v(out,ref) vdm lin 1 10k 10k 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let vn_10k_nv = 1e9*inoise_spectrum
print vn_10k_nv

* every block is drawn and simulated extracted, where devices are renumbered, so this bench prints
* the total only; benches/noise_devices.sp splits it by block and device group on the schematic
* (make noise-devices)
.endc
.end
