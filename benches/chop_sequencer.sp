chop_sequencer: the sequencer through d_cosim against its routed cells in SPICE, side by side
* Both routes take the same CLK and EN: yelta_sequencer (the gate netlist in Icarus, bridged) and
* yelta_sequencer_cells (the same netlist as the kit's standard cells over the kit's transistors).
* CLK runs at 1 MHz, 77 cycles; EN rises in CLK's low half, falls while PH is 1 and rises again,
* so PH rises on the 34th CLK edge, falls with EN at once, and rises on the 34th edge again.
* Prints ph_edges_cosim, ph_edges_cells, phase_edges_cosim, phase_edges_cells (edges through mid-
* rail) and edge_diff_ns, the largest difference in time of the routes' matching PH and PHASE edges.

* the trap options the kit's flops need in a long transient (the default options and gear stop
* with 'timestep too small' at a flop's inner node)
.option method=trap trtol=1 chgtol=1e-16 abstol=1e-10 vntol=1e-5

.model yelta_sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/yelta_sequencer.vvp"]

vdd vdd 0 {vdd}
* the converter's clock, 1 MHz, 1 ns edges, first rising edge at 0.5 us
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
* EN low at power-up; up at 0.8 us (CLK low), down at 40.2 us (PH high, CLK low), up at 41.8 us
ven en 0 pwl(0 0 0.8u 0 0.801u {vdd} 40.2u {vdd} 40.201u 0 41.8u 0 41.801u {vdd})

xcosim vdd 0 clk en ph_cosim phase_cosim yelta_sequencer
xcells vdd 0 clk en ph_cells phase_cells yelta_sequencer_cells

* PH drives the switch drivers' first gates, PHASE the pin's wiring
cph_cosim ph_cosim 0 10f
cph_cells ph_cells 0 10f
cphase_cosim phase_cosim 0 50f
cphase_cells phase_cells 0 50f

.control
save v(vdd) v(clk) v(en) v(ph_cosim) v(ph_cells) v(phase_cosim) v(phase_cells)
tran 10n 77u
let half = mean(v(vdd)) / 2
* edges through mid-rail: the count of changes of (v > VDD/2) from one time point to the next
let n = length(time)
let a = v(ph_cosim) gt half
let ph_edges_cosim = mean(abs(a[1,n-1] - a[0,n-2])) * (n - 1)
let a = v(ph_cells) gt half
let ph_edges_cells = mean(abs(a[1,n-1] - a[0,n-2])) * (n - 1)
let a = v(phase_cosim) gt half
let phase_edges_cosim = mean(abs(a[1,n-1] - a[0,n-2])) * (n - 1)
let a = v(phase_cells) gt half
let phase_edges_cells = mean(abs(a[1,n-1] - a[0,n-2])) * (n - 1)
echo ph_edges_cosim = $&ph_edges_cosim
echo ph_edges_cells = $&ph_edges_cells
echo phase_edges_cosim = $&phase_edges_cosim
echo phase_edges_cells = $&phase_edges_cells
* the three edges' times on both routes; a route with fewer edges fails its measure and the run
meas tran ph1_cosim when v(ph_cosim)=$&half cross=1
meas tran ph2_cosim when v(ph_cosim)=$&half cross=2
meas tran ph3_cosim when v(ph_cosim)=$&half cross=3
meas tran ph1_cells when v(ph_cells)=$&half cross=1
meas tran ph2_cells when v(ph_cells)=$&half cross=2
meas tran ph3_cells when v(ph_cells)=$&half cross=3
meas tran phase1_cosim when v(phase_cosim)=$&half cross=1
meas tran phase2_cosim when v(phase_cosim)=$&half cross=2
meas tran phase3_cosim when v(phase_cosim)=$&half cross=3
meas tran phase1_cells when v(phase_cells)=$&half cross=1
meas tran phase2_cells when v(phase_cells)=$&half cross=2
meas tran phase3_cells when v(phase_cells)=$&half cross=3
let d = 0 * vector(6)
let d[0] = abs(ph1_cosim - ph1_cells)
let d[1] = abs(ph2_cosim - ph2_cells)
let d[2] = abs(ph3_cosim - ph3_cells)
let d[3] = abs(phase1_cosim - phase1_cells)
let d[4] = abs(phase2_cosim - phase2_cells)
let d[5] = abs(phase3_cosim - phase3_cells)
let edge_diff_ns = vecmax(d) * 1e9
echo edge_diff_ns = $&edge_diff_ns
.endc
.end
