// Pump trim from the sense cell

`timescale 1ps/1ps

module pump_trim #(
    parameter int SettleCycles = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hi,
    input  logic       measure,
    input  logic       apply,
    input  logic       track,
    output logic [3:0] s,
    output logic [3:0] icp_trim,
    output logic       measured
);

    localparam int PeriodCycles = 4096;
    localparam int WaitBits = $clog2(SettleCycles + 1);

    typedef enum logic [2:0] {Idle, Trial, Period, Down, Up} phase_t;

    phase_t      phase;
    logic        measure_seen;
    logic        hi_sync;
    logic [WaitBits-1:0] wait_count;
    logic [11:0] period;
    logic [3:0]  trial;
    logic [3:0]  code;
    logic [3:0]  kept;
    logic        sampled;

    synchroniser comparator_sync (.clk(clk), .rst_n(rst_n), .d(hi), .q(hi_sync));

    assign sampled = wait_count == WaitBits'(SettleCycles - 1);
    assign kept = hi_sync ? code & ~trial : code;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= Idle;
            measure_seen <= 1'b0;
            wait_count   <= '0;
            period       <= '0;
            trial        <= '0;
            code         <= '0;
            s            <= '0;
            icp_trim     <= 4'd5;
            measured     <= 1'b0;
        end else begin
            measure_seen <= measure;
            wait_count   <= sampled ? '0 : wait_count + 1'b1;

            if (apply && measured)
                icp_trim <= code;

            // Start the successive approximation from the MSB
            if (measure && !measure_seen) begin
                phase      <= Trial;
                wait_count <= '0;
                trial      <= 4'b1000;
                code       <= 4'b1000;
                s          <= 4'b1000;
                measured   <= 1'b0;
            end else begin
                case (phase)
                    // Clear the bit when the replica is above the target
                    Trial: begin
                        if (!measure) begin
                            phase <= Idle;
                        end else if (sampled) begin
                            if (trial[0]) begin
                                phase    <= Idle;
                                code     <= kept;
                                s        <= kept;
                                measured <= 1'b1;
                            end else begin
                                trial <= trial >> 1;
                                code  <= kept | (trial >> 1);
                                s     <= kept | (trial >> 1);
                            end
                        end
                    end

                    Idle: begin
                        period <= '0;
                        if (track)
                            phase <= Period;
                    end

                    Period: begin
                        period <= period + 1'b1;
                        if (!track) begin
                            phase <= Idle;
                        end else if (period == 12'(PeriodCycles - 1)) begin
                            phase      <= Down;
                            wait_count <= '0;
                            s          <= (icp_trim == 4'd0) ? 4'd0 : icp_trim - 1'b1;
                        end
                    end

                    // Step down when one code lower is already above the target
                    Down: begin
                        if (!track) begin
                            phase <= Idle;
                        end else if (sampled) begin
                            if (hi_sync) begin
                                phase  <= Period;
                                period <= '0;
                                if (icp_trim != 4'd0)
                                    icp_trim <= icp_trim - 1'b1;
                            end else begin
                                phase <= Up;
                                s     <= (icp_trim == 4'd15) ? 4'd15 : icp_trim + 1'b1;
                            end
                        end
                    end

                    // Step up when one code higher is still below it
                    Up: begin
                        if (!track) begin
                            phase <= Idle;
                        end else if (sampled) begin
                            phase  <= Period;
                            period <= '0;
                            if (!hi_sync && icp_trim != 4'd15)
                                icp_trim <= icp_trim + 1'b1;
                        end
                    end

                    default: phase <= Idle;
                endcase
            end
        end
    end

endmodule
