yelta_chop DC check: the DC method's held-phase mean against a transient's whole-period average, bridge balanced
* The residual row reads the offset from DC runs with the phase held (design review R16); this
* bench checks that method against the chopper running, with no mismatch. Three copies of the
* channel in one netlist, each with its own supply, bridge and reference, so none loads another:
* xdut, yelta_chop with the sequencer through d_cosim, runs the transient; h0 and h1, the same
* blocks with PH held at 0 and at VDD, are the DC method. Their supplies are steady, so the
* transient's initial operating point is their DC solution and they stay there. A deck that runs
* d_cosim gets one analysis: Icarus's simulation can't be started again in the same ngspice run
* ("This VVP simulation has already run and can not be reused"), so the DC method is read at that
* operating point and not from DC runs of its own.

.param fclk_mhz=1
.param tclk={1u/fclk_mhz}
.param tchop={64*tclk}
* the supplies ramp in 10 us as in benches/channel.sp; three rising edges of PHASE from 40 us
.param tfrom=40u
.param tstop={tfrom + 3*tchop}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

* the sequencer's gate netlist, compiled by make sequencer
.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

* the running copy: supply, bridge supply and reference ramp from 0 in 10 us as in
* benches/channel.sp; bridge balanced, bias, normal mode, enabled, CLK running from the start
vdd vdd 0 pwl(0 0 10u {vdd})
vbr vbr 0 pwl(0 0 10u {vdd})
rb1 vbr inp 5k
rb2 inp 0 5k
rb3 vbr inn 5k
rb4 inn 0 5k
vref refs 0 pwl(0 0 10u {vdd/2})
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
een ens 0 vdd 0 1
ren ens en 1k
vclk clk 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2 - 1n} {tclk})
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
cphase phase 0 10f
xdut vdd 0 inp inn ref ibias tm en clk out test phase yelta_chop

* the held copies: the same surroundings at steady supplies, bridge balanced, PH from a source
.subckt held vdd vss ph
vbr vbr vss {vdd}
rb1 vbr inp 5k
rb2 inp vss 5k
rb3 vbr inn 5k
rb4 inn vss 5k
vref refs vss {vdd/2}
rref refs ref 50
ibias vss ibias 5u
rbias ibias vss 10meg
vtm tms vss 0
rtm tms tm 1k
een ens vss vdd vss 1
ren ens en 1k
xcl out vss cap_cmim w=36.5u l=36.5u
rtest test vss 1g
ctest test vss 10p
xbias vdd vss ibias en nb eni yelta_bias
xcore vdd vss nb inp inn fb ref out ton tonb eni ph yelta_core_chop
xdivider out tap ref vss yelta_divider
xtestmode vdd vss tm tap out fb test ton tonb yelta_testmode
.ends held
vdd0 vdd0 0 {vdd}
vph0 ph0 0 0
xh0 vdd0 0 ph0 held
vdd1 vdd1 0 {vdd}
vph1 ph1 0 {vdd}
xh1 vdd1 0 ph1 held

* solver start as in benches/offset.sp for the held copies, and their DC method's tolerances
.nodeset v(xh0.nb)=0.35 v(xh1.nb)=0.35
.option method=gear reltol=1e-6 vntol=1e-10

.control
save v(out) v(ref) v(inp) v(inn) v(phase) v(xh0.out) v(xh0.ref) v(xh1.out) v(xh1.ref)
tran 20n $&tstop

* the DC method at the operating point: each held copy's OUT - REF over the gain (10 within
* 0.1%, which moves these few uV by under 0.01 uV), and the mean of the phases
let dc_ph0_uv = 1e5*(v(xh0.out)[0] - v(xh0.ref)[0])
let dc_ph1_uv = 1e5*(v(xh1.out)[0] - v(xh1.ref)[0])
let dc_uv = (dc_ph0_uv + dc_ph1_uv)/2

* the transient: OUT - REF less 10 times the input, averaged over the two whole chop periods from
* the first rising edge of PHASE after tfrom
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
let ph = v(phase) - vhalf
meas tran e1 when ph=0 rise=1 td=$&tfrom
meas tran e3 when ph=0 rise=3 td=$&tfrom
meas tran vo_avg avg vo from=$&e1 to=$&e3
meas tran vi_avg avg vi from=$&e1 to=$&e3
let tran_uv = 1e6*(vo_avg/10 - vi_avg)
let diff_uv = tran_uv - dc_uv
let diff_abs_uv = abs(diff_uv)
print dc_ph0_uv dc_ph1_uv dc_uv tran_uv diff_uv diff_abs_uv
.endc
.end
