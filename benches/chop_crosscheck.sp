yelta_chop cross-check: the sequencer through d_cosim against the same gate netlist as the kit's cells in SPICE
* Every transient bench of the chopped channel runs the sequencer's gate netlist in Icarus through
* d_cosim (design review R16); this one transient at tt checks that against the same netlist as
* the kit's standard cells in ngspice (yelta_sequencer_cells, written from it), with no mismatch.
* Two copies of the channel in one netlist, each with its own supply, bridge and reference, on
* one clock: xdut is yelta_chop, xc the same channel (yelta_chop_channel) with
* yelta_sequencer_cells in place of yelta_sequencer. Each copy's OUT - REF is averaged over the
* half chop period from its own PH's first rising edge to its first falling one, and those edges
* are compared. The kit's cells need trap integration with these options to run at all (design
* review R16: the default and gear options stopped with 'timestep too small'), and cost seconds a
* CLK cycle, so the run stops a cycle after PH's first fall: 67 cycles at CLK 2 MHz, the fastest
* clock, which also makes the edges' timing count most.

* the sequencer's gate netlist, compiled by make sequencer
.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

* CLK 2 MHz from 11 us, once the supplies have settled, so that both copies leave reset on the
* same CLK edge: while VDD ramps, the bridges compare CLK and EN with half the final VDD and the
* cells with half the ramping one, so the two routes could leave reset a cycle or two apart, which
* would hide the edges' own timing. The bridge at +20 mV from the start
.param fclk_mhz=2
.param tclk={1u/fclk_mhz}
.param tstart=11u
* to one CLK cycle past PH's first falling edge: 34 cycles to its first rise, 32 more to its fall
.param tstop={tstart + 67*tclk}
.csparam tstop={tstop}
.csparam vhalf={vdd/2}

* the cells' copy of yelta_chop: its channel with yelta_sequencer_cells in place of yelta_sequencer
.subckt chop_cells VDD VSS INP INN REF IBIAS TM EN CLK OUT TEST PHASE
xchannel VDD VSS INP INN REF IBIAS TM EN OUT TEST ENI PH yelta_chop_channel
xseq VDD VSS CLK ENI PH PHASE yelta_sequencer_cells
.ends chop_cells

* the channel's surroundings as in benches/chop_channel.sp, once for each copy: supplies ramp
* from 0 in 10 us, bridge at +20 mV, bias, normal mode, enabled through 1 kohm
.subckt surroundings vdd inp inn ref ibias tm en out test phase
vbr vbr 0 pwl(0 0 10u {vdd})
vref refs 0 pwl(0 0 10u {vdd/2})
rref refs ref 50
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 10m
ein inn bn inp bp -1
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k
een ens 0 vdd 0 1
ren ens en 1k
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
cphase phase 0 10f
.ends surroundings

* one clock for both: 0/VDD, 1 ns edges
vclk clk 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})

vdd vdd 0 pwl(0 0 10u {vdd})
xs vdd inp inn ref ibias tm en out test phase surroundings
xdut vdd 0 inp inn ref ibias tm en clk out test phase yelta_chop

vddc vddc 0 pwl(0 0 10u {vdd})
xsc vddc inpc innc refc ibiasc tmc enc outc testc phasec surroundings
xc vddc 0 inpc innc refc ibiasc tmc enc clk outc testc phasec chop_cells

.option method=trap trtol=1 chgtol=1e-16 abstol=1e-10 vntol=1e-5
.control
save v(out) v(ref) v(phase) v(xdut.ph) i(vdd) v(outc) v(refc) v(phasec) v(xc.ph) i(vddc)
tran 10n $&tstop

* PH's first rising and falling edges, of each copy against the other's
let ph_d = v(xdut.ph) - vhalf
let ph_c = v(xc.ph) - vhalf
meas tran rd1 when ph_d=0 rise=1
meas tran rc1 when ph_c=0 rise=1
meas tran fd1 when ph_d=0 fall=1
meas tran fc1 when ph_c=0 fall=1
let edge_ns = max(abs(rc1 - rd1), abs(fc1 - fd1))*1e9

* OUT - REF over the half chop period between each copy's own first rising and falling edges of
* PH: it holds the rising edge and the loop's recovery from it, the only time at which the two
* routes can differ (the first rise comes 17 us after the clock starts, the loop long settled)
let vo_d = v(out) - v(ref)
let vo_c = v(outc) - v(refc)
meas tran out_d avg vo_d from=$&rd1 to=$&fd1
meas tran out_c avg vo_c from=$&rc1 to=$&fc1
meas tran idd_d avg i(vdd) from=$&rd1 to=$&fd1
meas tran idd_c avg i(vddc) from=$&rc1 to=$&fc1
let out_cosim_mv = 1000*out_d
let out_cells_mv = 1000*out_c
let out_diff_uv = 1e6*(out_c - out_d)
let out_diff_abs_uv = abs(out_diff_uv)
let ph_edge_ns = edge_ns
* the sequencer's own supply current, which d_cosim does not draw: the cells' copy less the other
let iseq_ua = 1e6*(idd_d - idd_c)
print out_cosim_mv out_cells_mv out_diff_uv out_diff_abs_uv ph_edge_ns iseq_ua
.endc
.end
