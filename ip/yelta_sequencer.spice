* yelta_sequencer: the sequencer's routed gate netlist acting through d_cosim, bridged at its pins
.subckt yelta_sequencer VDD VSS CLK EN PH PHASE

* CLK and EN read at one threshold, half of VDD: a band between two thresholds puts an unknown
* level between 0 and 1 on every edge, which Icarus takes as a second rising edge of CLK. 1 ps
* delays, the Icarus time step: the routed cells' own delays (under a nanosecond from CLK to PH)
* are what the cells-in-SPICE cross-check measures, not what the bridges should add
aseq_in [CLK EN] [dclk den] yelta_sequencer_in
.model yelta_sequencer_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12

* the gate netlist ip/yelta_sequencer.v over the kit's cell Verilog, compiled by make sequencer;
* the model yelta_sequencer_logic (d_cosim, Icarus) is defined at the top of every deck that
* runs it, where signoff can give it the project's path, and so is d_cosim's own output delay, a
* parameter of that model. Inputs and outputs in the module's order
aseq [dclk den] [dph dphase] yelta_sequencer_logic

* PH and PHASE swing between the rails (VSS is the decks' ground) with 100 ps ramps, 60 ps from 20
* to 80%: the routed output cell (sg13g2_buf_1) takes 49 ps into 10 fF at tt. An unknown output
* shows at mid-rail, where every driver that reads it is undecided, so that it cannot pass unnoticed
aseq_out [dph dphase] [PH PHASE] yelta_sequencer_out
.model yelta_sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.ends yelta_sequencer
