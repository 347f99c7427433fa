// Control and status registers

`timescale 1ps/1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic [15:0] frac,
    output logic        frac_write,
    output logic [13:0] dtc_gain,
    output logic        pd,
    output logic        int_mode,
    output logic        band_ovr,
    output logic [4:0]  band,
    output logic        lms_en,
    output logic [2:0]  lms_mu,
    output logic        icp_ovr,
    output logic [3:0]  icp_trim,
    input  logic        lock,
    input  logic        lol_set,
    input  logic        search_fail,
    input  logic        lms_sat,
    input  logic [2:0]  state,
    input  logic [4:0]  band_now,
    input  logic [3:0]  icp_trim_now,
    input  logic [13:0] g
);

    `include "dtc_gain_reset.svh"

    localparam logic [1:0] FracAddress = 2'd0;
    localparam logic [1:0] DtcGainAddress = 2'd1;
    localparam logic [1:0] CtrlAddress = 2'd2;
    localparam logic [1:0] StatusAddress = 2'd3;

    logic        lol;
    logic [16:0] ctrl;

    assign {icp_trim, icp_ovr, lms_mu, lms_en, band, band_ovr, int_mode, pd} = ctrl;

    // Write the registers
    // lol is sticky and cleared by writing 1 to its bit of STATUS. A loss in the same
    // cycle wins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frac       <= 16'h8000;
            frac_write <= 1'b0;
            dtc_gain   <= DtcGainReset;
            ctrl       <= {4'd5, 1'b0, 3'd7, 1'b1, 5'd16, 1'b0, 1'b0, 1'b1};
            lol        <= 1'b0;
        end else begin
            frac_write <= write && address == FracAddress;
            if (write) begin
                case (address)
                    FracAddress:    frac <= write_data[15:0];
                    DtcGainAddress: dtc_gain <= write_data[13:0];
                    CtrlAddress:    ctrl <= write_data[16:0];
                    default:        if (write_data[1]) lol <= 1'b0;
                endcase
            end
            if (lol_set)
                lol <= 1'b1;
        end
    end

    // Read the registers
    always_comb begin
        case (address)
            FracAddress:    read_data = {16'd0, frac};
            DtcGainAddress: read_data = {18'd0, dtc_gain};
            CtrlAddress:    read_data = {15'd0, ctrl};
            default:        read_data = {2'd0, g, icp_trim_now, band_now, state,
                                         lms_sat, search_fail, lol, lock};
        endcase
    end

endmodule
