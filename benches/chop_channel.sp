yelta_chop channel: power-up with CLK running, bridge at +20 mV then -20 mV, OUT averaged over whole chop periods
* The converter's view: it averages OUT over whole chop periods, from one rising edge of PHASE to
* the next, so each figure here is such an average. Each bridge level is held until three rising
* edges of PHASE have passed 20 us after its step (the settle of benches/channel.sp), and the two
* whole periods between them are averaged one by one. The sequencer's logic acts through d_cosim
* (its gate netlist in Icarus); the drivers, switches and the rest are transistors.

* fclk_mhz: the converter's clock; the chopper runs at fclk/64, a period of 64 CLK cycles
.param fclk_mhz=1
.param tclk={1u/fclk_mhz}
.param tchop={64*tclk}
* the steps: +20 mV at 30 us as in benches/channel.sp, -20 mV three chop periods and 30 us later
.param tpos=30u
.param tneg={tpos + 3*tchop + 30u}
.param tstop={tneg + 3*tchop + 30u}
.csparam tpos={tpos}
.csparam tneg={tneg}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

* the sequencer's gate netlist, compiled by make sequencer
.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

* supply, bridge supply and reference ramp from 0 in 10 us, as in benches/channel.sp
vdd vdd 0 pwl(0 0 10u {vdd})
vbr vbr 0 pwl(0 0 10u {vdd})
vref refs 0 pwl(0 0 10u {vdd/2})
rref refs ref 50

* bridge; vin steps the differential input to +20 mV at tpos and to -20 mV at tneg
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp pwl(0 0 {tpos} 0 {tpos + 0.1u} 10m {tneg} 10m {tneg + 0.1u} -10m)
ein inn bn inp bp -1

* bias through a probe at the pin, normal mode
ibias 0 ibs 5u
rbias ibs 0 10meg
vpin ibs ibias 0
vtm tms 0 0
rtm tms tm 1k
* enabled: EN follows VDD through 1 kohm, from a source of its own
een ens 0 vdd 0 1
ren ens en 1k

* the converter's clock, running from the start: 0/VDD, 1 ns edges
vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})

* loads: the ADC's 2 pF, the tester on TEST, a converter's logic input on PHASE
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
cphase phase 0 10f

xdut vdd 0 inp inn ref ibias tm en clk out test phase yelta_chop

.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn) v(phase) v(vdd) i(vdd) i(vpin) i(vref)
tran 20n $&tstop
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
let ph = v(phase) - vhalf
let idd = i(vpin) - i(vdd)

* each level: the first three rising edges of PHASE from 20 us after its step bound two whole
* chop periods; the averages of OUT - REF and of the input over each, and OUT's peak-to-peak
let settled_error_mv = 0
let ripple_mv = 0
let idd_sum = 0
let iref_sum = 0
foreach level 1 2
  if $level = 1
    let tstep = tpos
    set name = pos
  else
    let tstep = tneg
    set name = neg
  end
  let tfrom = tstep + 20u
  meas tran e1 when ph=0 rise=1 td=$&tfrom
  meas tran e2 when ph=0 rise=2 td=$&tfrom
  meas tran e3 when ph=0 rise=3 td=$&tfrom
  foreach period 1 2
    if $period = 1
      let ta = e1
      let tb = e2
    else
      let ta = e2
      let tb = e3
    end
    meas tran vo_avg avg vo from=$&ta to=$&tb
    meas tran vi_avg avg vi from=$&ta to=$&tb
    meas tran vo_pp pp v(out) from=$&ta to=$&tb
    meas tran idd_avg avg idd from=$&ta to=$&tb
    meas tran iref_avg avg i(vref) from=$&ta to=$&tb
    let err_mv = 1000*(vo_avg - 10*vi_avg)
    let out_mv = 1000*vo_avg
    let in_mv = 1000*vi_avg
    let ripple_mv_each = 1000*vo_pp
    let period_us = 1e6*(tb - ta)
    echo out_{$name}{$period}_mv = $&out_mv
    echo in_{$name}{$period}_mv = $&in_mv
    echo err_{$name}{$period}_mv = $&err_mv
    echo ripple_{$name}{$period}_mv = $&ripple_mv_each
    echo period_{$name}{$period}_us = $&period_us
    let settled_error_mv = max(settled_error_mv, abs(err_mv))
    let ripple_mv = max(ripple_mv, ripple_mv_each)
    let idd_sum = idd_sum + idd_avg
    let iref_sum = iref_sum + iref_avg
  end
  * the gain from the second period of each level, the one furthest from its step
  if $level = 1
    let vo_pos = vo_avg
    let vi_pos = vi_avg
  else
    let vo_neg = vo_avg
    let vi_neg = vi_avg
  end
end

* the figures: the worst error and ripple over the four periods, the gain between the levels, and
* the supply current (VDD plus the 5 uA into IBIAS, and REF where the IP draws from it) over all
* four periods
let gain_vv = (vo_pos - vo_neg)/(vi_pos - vi_neg)
* REF's pin: what the IP draws from the chip's reference buffer over the four periods (CH_B swaps
* pair B's gates between FB and REF at each edge), counted in the supply current where it draws;
* current that the IP pushes into REF came from VDD and counts there already
let iref_ua = -1e6*iref_sum/4
let idd_ua = 1e6*idd_sum/4 + iref_ua*(iref_ua gt 0)
print settled_error_mv ripple_mv gain_vv idd_ua iref_ua
.endc
.end
