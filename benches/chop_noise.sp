yelta_chop noise: the 0.1 to 10 Hz noise with the chopper running, estimated from .noise with the phase held
* ngspice has no periodic noise analysis (no PSS or PNOISE), so this is an estimate by the method
* of design review R14, not a simulation of the chopped noise: .noise with PH held gives each
* device's input-referred density, the first stage's devices are taken as chopped (their density
* at f_chop and its odd harmonics folded to the band) and the rest as not (integrated from 0.1 to
* 10 Hz). benches/chop_noise.py does the sums from the raw file written here, and prints the
* terms. Both phases are run; the estimate takes each device's mean density over the two.

* phase2: the phase held, 0 phase 1 (straight), 1 phase 2 (swapped)
.param phase2=0

* supply
vdd vdd 0 {vdd}

* bridge: four 5 kohm arms, noiseless, so that only the amplifier is measured (benches/noise.sp)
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

* the phase as the sequencer's level at PH, from a source of its own
vph ph 0 dc {phase2*vdd}

* loads: the ADC's 2 pF, the tester on TEST
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p

* yelta_chop without its sequencer (yelta_chop_channel, as yelta_chop instantiates it): PH is held
xchannel vdd 0 inp inn ref ibias tm en out test eni ph yelta_chop_channel

* solver start as in benches/noise.sp
.nodeset v(xchannel.nb)=0.35
* the drivers' gates at their levels in the phase held, so the solve starts with the right
* switches on (benches/chop_phases.sp, doc/failures.rst); PH sets every gate, no latch of theirs
* has a second state at DC
.nodeset v(xchannel.xcore.xdda.a1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.a1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.a2)={vdd*phase2} v(xchannel.xcore.xdda.a2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.b1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.b1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.b2)={vdd*phase2} v(xchannel.xcore.xdda.b2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.n1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.n1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.n2)={vdd*phase2} v(xchannel.xcore.xdda.n2b)={vdd*(1-phase2)}
+ v(xchannel.xcore.xdda.p1)={vdd*(1-phase2)} v(xchannel.xcore.xdda.p1b)={vdd*phase2}
+ v(xchannel.xcore.xdda.p2)={vdd*phase2} v(xchannel.xcore.xdda.p2b)={vdd*(1-phase2)}
.option noopiter

.control
* 20 points a decade from 0.1 Hz to 1 MHz with each device's contribution at every point (the
* last argument). The contributions are summed in groups, squared at OUT, and written with the
* totals for the script: the blocks that follow the demodulator or feed the loop ahead of CH_B by
* name, and the first stage (the DDA with its choppers and drivers) as what is left of the total,
* so that it needs no list of the DDA's devices
set filetype=ascii
foreach phase 0 1
  * the deck is loaded in phase 1; phase 2 takes its level and nodesets by a reload
  if $phase = 1
    alterparam phase2=1
    reset
  end
  noise v(out,ref) vdm dec 20 0.1 1meg 1
  setplot noise1

  * stage 2: MP5, MN8, MN7 and its cut, RZ, the CT switches and the MIM capacitors' series resistance
  let g_stage2 = onoise_n.xchannel.xcore.xstage2.xmp5.nsg13_lv_pmos^2 + onoise_n.xchannel.xcore.xstage2.xmn8.nsg13_lv_nmos^2
  let g_stage2 = g_stage2 + onoise_n.xchannel.xcore.xstage2.xmn7_upper.nsg13_lv_nmos^2 + onoise_n.xchannel.xcore.xstage2.xmn7_lower.nsg13_lv_nmos^2
  let g_stage2 = g_stage2 + onoise_n.xchannel.xcore.xstage2.xms7_upper.nsg13_lv_nmos^2 + onoise_n.xchannel.xcore.xstage2.xms7_lower.nsg13_lv_nmos^2
  let g_stage2 = g_stage2 + onoise_n.xchannel.xcore.xstage2.xrz.nr1^2
  let g_stage2 = g_stage2 + onoise_n.xchannel.xcore.xstage2.xsn1.nsg13_lv_nmos^2 + onoise_n.xchannel.xcore.xstage2.xsp1.nsg13_lv_pmos^2
  let g_stage2 = g_stage2 + onoise_n.xchannel.xcore.xstage2.xsn2.nsg13_lv_nmos^2 + onoise_n.xchannel.xcore.xstage2.xsp2.nsg13_lv_pmos^2
  let g_stage2 = g_stage2 + onoise_r.xchannel.xcore.xstage2.xcc.r1^2 + onoise_r.xchannel.xcore.xstage2.xct1.r1^2 + onoise_r.xchannel.xcore.xstage2.xct2.r1^2
  let g_stage2 = g_stage2 + onoise_r.xchannel.xcore.xstage2.xct3.r1^2 + onoise_r.xchannel.xcore.xstage2.xct4.r1^2

  * the divider, R2 and R1: signal at FB, ahead of CH_B
  let g_divider = onoise_n.xchannel.xdivider.xr1.nr1^2 + onoise_n.xchannel.xdivider.xr2a.nr1^2 + onoise_n.xchannel.xdivider.xr2b.nr1^2
  let g_divider = g_divider + onoise_n.xchannel.xdivider.xr2c.nr1^2 + onoise_n.xchannel.xdivider.xr2d.nr1^2 + onoise_n.xchannel.xdivider.xr2e.nr1^2
  let g_divider = g_divider + onoise_n.xchannel.xdivider.xr2f.nr1^2 + onoise_n.xchannel.xdivider.xr2g.nr1^2 + onoise_n.xchannel.xdivider.xr2h.nr1^2
  let g_divider = g_divider + onoise_n.xchannel.xdivider.xr2i.nr1^2 + onoise_n.xchannel.xdivider.xr2t.nr1^2

  * TG_N, in series with FB ahead of CH_B; the rest of the test-mode block (decode, pull-down, the
  * off gates TG_T and TG_X)
  let g_tg_n = onoise_n.xchannel.xtestmode.xtnn.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xtnp.nsg13_lv_pmos^2
  let g_testmode = onoise_n.xchannel.xtestmode.xttn.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xttp.nsg13_lv_pmos^2
  let g_testmode = g_testmode + onoise_n.xchannel.xtestmode.xtxn.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xtxp.nsg13_lv_pmos^2
  let g_testmode = g_testmode + onoise_n.xchannel.xtestmode.xmi1n.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xmi1p.nsg13_lv_pmos^2
  let g_testmode = g_testmode + onoise_n.xchannel.xtestmode.xmi2n.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xmi2p.nsg13_lv_pmos^2
  let g_testmode = g_testmode + onoise_n.xchannel.xtestmode.xmpd1.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xmpd2.nsg13_lv_nmos^2
  let g_testmode = g_testmode + onoise_n.xchannel.xtestmode.xmpd3.nsg13_lv_nmos^2 + onoise_n.xchannel.xtestmode.xmpd4.nsg13_lv_nmos^2

  * the bias: the diode, the filter and the EN decode; through NB it reaches the tails (common
  * mode) and MN7 (stage 2, not chopped)
  let g_bias = onoise_n.xchannel.xbias.xmn0_upper.nsg13_lv_nmos^2 + onoise_n.xchannel.xbias.xmn0_lower.nsg13_lv_nmos^2
  let g_bias = g_bias + onoise_n.xchannel.xbias.xrf.nr1^2 + onoise_r.xchannel.xbias.xcf.r1^2 + onoise_n.xchannel.xbias.xmcl.nsg13_lv_nmos^2
  let g_bias = g_bias + onoise_n.xchannel.xbias.xmi1n.nsg13_lv_nmos^2 + onoise_n.xchannel.xbias.xmi1p.nsg13_lv_pmos^2
  let g_bias = g_bias + onoise_n.xchannel.xbias.xmi2n.nsg13_lv_nmos^2 + onoise_n.xchannel.xbias.xmi2p.nsg13_lv_pmos^2
  let g_bias = g_bias + onoise_n.xchannel.xbias.xmpd1.nsg13_lv_nmos^2 + onoise_n.xchannel.xbias.xmpd2.nsg13_lv_nmos^2
  let g_bias = g_bias + onoise_n.xchannel.xbias.xmpd3.nsg13_lv_nmos^2 + onoise_n.xchannel.xbias.xmpd4.nsg13_lv_nmos^2

  * the bench's own resistors: REF's 50 ohm (signal at pair B's reference gate), and those at the
  * pins and loads
  let g_bench = onoise_rref^2 + onoise_rbias^2 + onoise_rtm^2 + onoise_ren^2 + onoise_rtest^2 + onoise_r.xcl.r1^2

  * the first stage: the rest of the total
  let g_dda = onoise_spectrum^2 - g_stage2 - g_divider - g_tg_n - g_testmode - g_bias - g_bench
  write chop_noise_ph{$phase}.raw onoise_spectrum inoise_spectrum g_dda g_stage2 g_divider g_tg_n g_testmode g_bias g_bench
  destroy all
end
.endc
.end
