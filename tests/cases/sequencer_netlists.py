"""Small gate netlists and SPICE views for the sequencer's scripts: a two-flop divider over the
kit's cells in the form OpenROAD writes, a kit SPICE with those cells' ports, and the d_cosim
subcircuit in the form signoff's cells.spice holds it."""

KIT = """* cells as in sg13g2_stdcell.spice: ports only
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_buf_1 X A
+ VDD VSS
.ends
"""

DIVIDER = """// two flops
`timescale 1ns/1ps
module div2 (CLK,
    EN,
    Q);
 input CLK;
 input EN;
 output Q;

 wire n1;
 wire \\q[0] ;

 sg13g2_dfrbpq_1 \\q[0]$_DFF_PN0_  (.CLK(CLK),
    .D(n1),
    .Q(\\q[0] ),
    .RESET_B(EN));
 sg13g2_inv_1 _1_ (.A(\\q[0] ),
    .Y(n1));
 sg13g2_buf_1 output1 (.A(\\q[0] ),
    .X(Q));
endmodule
"""

WRAPPER = """* The cells of bench x
* yelta_sequencer
.subckt yelta_sequencer VDD VSS CLK EN PH PHASE
.model yelta_sequencer_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
aseq_in [CLK EN] [dclk den] yelta_sequencer_in
aseq [dclk den] [dph dphase] yelta_sequencer_logic
aseq_out [dph dphase] [PH PHASE] yelta_sequencer_out
.ends yelta_sequencer
"""
