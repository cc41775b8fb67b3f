yelta_chop DC check: the channel's output averaged over whole chop periods with the chopper running, bridge balanced
* The transient half of the DC check (benches/chop_dc_check.py, the bench chop_dc_check): the
* residual row reads the offset from DC runs with the phase held (benches/chop_residual.sp, design
* review R16), and this run gives the same figure with the chopper running, no mismatch. The two
* are separate runs: a deck that runs d_cosim gets one analysis (Icarus's simulation can't be
* started again in the same ngspice run: "This VVP simulation has already run and can not be
* reused"), and a transient with held copies of the channel beside the running one at the DC
* method's tolerances stopped with 'timestep too small' at the first edge of PH.

.param fclk_mhz=1
.param tclk={1u/fclk_mhz}
.param tchop={64*tclk}
* the supplies ramp in 10 us as in benches/channel.sp; two whole chop periods from the first
* rising edge of PHASE after 40 us
.param tfrom=40u
.param tstop={tfrom + 3*tchop}
.csparam tfrom={tfrom}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

* the sequencer's gate netlist, compiled by make sequencer
.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

* supply, bridge supply and reference ramp from 0 in 10 us as in benches/channel.sp
vdd vdd 0 pwl(0 0 10u {vdd})
vbr vbr 0 pwl(0 0 10u {vdd})
vref refs 0 pwl(0 0 10u {vdd/2})
rref refs ref 50

* bridge balanced
rb1 vbr inp 5k
rb2 inp 0 5k
rb3 vbr inn 5k
rb4 inn 0 5k

* bias, normal mode; enabled: EN follows VDD through 1 kohm, from a source of its own
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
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

* the channel bench's integration: on a trial netlist with ideal switches as the choppers (not
* kept) this average met the DC method within 0.02 uV at reltol 1e-4 and at 1e-6 alike
.option method=gear reltol=1e-4
.control
save v(out) v(ref) v(inp) v(inn) v(phase)
tran 20n $&tstop

* OUT - REF and the input, averaged over the two whole chop periods from the first rising edge of
* PHASE after tfrom
let vo = v(out) - v(ref)
let vi = v(inp) - v(inn)
let ph = v(phase) - vhalf
meas tran e1 when ph=0 rise=1 td=$&tfrom
meas tran e3 when ph=0 rise=3 td=$&tfrom
meas tran vo_avg avg vo from=$&e1 to=$&e3
meas tran vi_avg avg vi from=$&e1 to=$&e3
let out_avg_uv = 1e6*vo_avg
let in_avg_uv = 1e6*vi_avg
let periods_us = 1e6*(e3 - e1)
print out_avg_uv in_avg_uv periods_us
.endc
.end
