// Clock gate for a bank that sits idle

`timescale 1ps/1ps

// gclk follows clk while en, which is taken while clk is low, is high. The flow defines
// MEITUNE_KIT_CELLS and gets the kit's integrated clock gate. Without it (Icarus, the generic
// synthesis check) en is taken on the falling edge, which gives the same gated edges when en
// settles within the low half of the period, as it does from registers on clk.
module clock_gate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef MEITUNE_KIT_CELLS
    sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(en), .GCLK(gclk));
`else
    logic en_low = 1'b0;

    always_ff @(negedge clk)
        en_low <= en;

    assign gclk = clk & en_low;
`endif

endmodule

`ifdef MEITUNE_KIT_CELLS
// The kit cell's ports, for elaboration only; synthesis takes the cell from the Liberty
(* blackbox *)
module sky130_fd_sc_hd__dlclkp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);
endmodule
`endif
