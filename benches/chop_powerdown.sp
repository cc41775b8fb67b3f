yelta_chop powerdown: VDD and REF pin currents with EN low and CLK running at 1 MHz, bridge and IBIAS on
* benches/powerdown.sp with the converter's clock left running: the sequencer holds its reset while
* ENI is low, so the phase stands still and no driver switches. The sequencer's logic acts through
* d_cosim, which draws no supply current of its own, so the same gate netlist as the kit's cells
* in SPICE (yelta_sequencer_cells) runs beside it on a supply of its own, held in reset as ENI holds
* the sequencer in power-down and clocked by the same CLK: its leakage and what the running clock
* costs at the clock gate are read from that supply and added to the VDD pin's current.

* the sequencer's gate netlist, compiled by make sequencer
.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

* supply ramps in 1 us with EN already low, then settles
vdd vdd 0 pwl(0 0 1u {vdd})

* bridge at +20 mV, so OUT would sit at REF + 200 mV were the amplifier on
vbr vbr 0 {vdd}
rb1 vbr bp 5k
rb2 bp 0 5k
rb3 vbr bn 5k
rb4 bn 0 5k
vin inp bp dc 10m
ein inn bn inp bp -1

* reference, the chip's 5 uA still pushed into IBIAS, normal mode
vref refs 0 {vdd/2}
rref refs ref 50
ibias 0 ibias 5u
rbias ibias 0 10meg
vtm tms 0 0
rtm tms tm 1k

* power-down: EN driven low through 1 kohm
ven ens 0 0
ren ens en 1k

* the converter's clock, 1 MHz, 0/VDD, 1 ns edges, running from the start
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)

* loads: the ADC's 2 pF, the tester on TEST, a converter's logic input on PHASE
xcl out 0 cap_cmim w=36.5u l=36.5u
rtest test 0 1g
ctest test 0 10p
cphase phase 0 10f

xdut vdd 0 inp inn ref ibias tm en clk out test phase yelta_chop

* the sequencer's cells, their EN at VSS as ENI is in power-down, PH and PHASE loaded as in the IP
* (four drivers' first inverters, about 10 fF; a converter's input)
vdds vdds 0 pwl(0 0 1u {vdd})
xseqc vdds 0 clk 0 phs phases yelta_sequencer_cells
cphs phs 0 10f
cphases phases 0 10f

* the currents are read as in benches/powerdown.sp: 200 us, then the mean of the last 50 us (50
* whole CLK cycles); the first half of that window against the second shows it is flat. REF counts
* where the chip's buffer sources it; what the IP pushes into REF has come from VDD
.option method=gear reltol=1e-4
.control
save i(vdd) i(vref) i(vdds) v(out) v(ref) v(phase) v(phs)
tran 100n 200u
let drawn = i(vdd) + i(vdds) + i(vref)*(i(vref) lt 0)
meas tran ivdd avg i(vdd) from=150u to=200u
meas tran iref avg i(vref) from=150u to=200u
meas tran iseq avg i(vdds) from=150u to=200u
meas tran idrawn avg drawn from=150u to=200u
meas tran idrawn_early avg drawn from=150u to=175u
meas tran idrawn_late avg drawn from=175u to=200u
meas tran out_ref find v(out) at=200u
meas tran ref_end find v(ref) at=200u
meas tran phase_max max v(phase) from=1u to=200u
meas tran phs_max max v(phs) from=1u to=200u
let pd_vdd_na = -1e9*ivdd
let pd_ref_na = -1e9*iref
let pd_seq_na = -1e9*iseq
let pd_current_na = -1e9*idrawn
let pd_drift_na = -1e9*(idrawn_late - idrawn_early)
let pd_out_ref_mv = 1000*(out_ref - ref_end)
let pd_phase_max_mv = 1000*max(phase_max, phs_max)
print pd_vdd_na pd_ref_na pd_seq_na pd_current_na pd_drift_na pd_out_ref_mv pd_phase_max_mv
.endc
.end
