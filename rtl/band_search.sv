// Band search by counting

`timescale 1ps/1ps

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       fb_rst_n,
    input  logic       run,
    input  logic       int_mode,
    input  logic [15:0] frac,
    output logic [4:0] band,
    output logic       done,
    output logic       fail
);

    localparam int SettleCycles = 20;
    localparam int WindowCycles = 256;
    localparam int DrainCycles = 16;
    localparam logic [19:0] OffTargetLimit = 20'(12 << 10);

    typedef enum logic [2:0] {Idle, Settle, Window, Drain, Qualify, Decide} phase_t;

    phase_t      phase;
    logic        run_seen;
    logic [8:0]  timer;
    logic [4:0]  trial;
    logic        window;
    logic        busy;
    logic        counted;
    logic [9:0]  count;
    logic [9:0]  sample;
    logic [9:0]  measured;

    // Count feedback edges while the window is open
    // The count is cleared by the first edge of each window and is only read once the
    // echo of the fb side has fallen, so it is held while the reference side takes it.
    logic       window_fb;
    logic       running;

    synchroniser window_sync (.clk(fb), .rst_n(fb_rst_n), .d(window), .q(window_fb));

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            running <= 1'b0;
            count   <= '0;
        end else begin
            running <= window_fb;
            if (window_fb)
                count <= !running ? 10'd1 : (count == '1) ? count : count + 1'b1;
        end
    end

    synchroniser busy_sync (.clk(clk), .rst_n(rst_n), .d(running), .q(busy));

    // Compare with 32 (11 + FRAC / 2^15) in units of 1/1024 count
    // Integer mode runs at N = 12, so its target is 384.
    logic [19:0] target;
    logic [19:0] scaled;
    logic        keep;
    logic [19:0] distance;
    logic        off_target;

    assign target = int_mode ? 20'(384 << 10) : 20'(352 << 10) + {4'd0, frac};
    assign scaled = {measured, 10'd0};
    assign keep = scaled >= target;
    assign distance = keep ? scaled - target : target - scaled;
    assign off_target = distance > OffTargetLimit;

    // Gate the clock of the decision while it is idle
    // With phase Idle, run equal to run_seen, and done and window low, every register below keeps
    // its value, which is the state through lock.
    logic active;
    logic search_clk;

    assign active = (phase != Idle) || (run != run_seen) || done || window;
    clock_gate search_gate (.clk(clk), .en(active), .gclk(search_clk));

    // Decide the band from the MSB down
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= Idle;
            run_seen <= 1'b0;
            timer    <= '0;
            trial    <= '0;
            band     <= 5'd16;
            window   <= 1'b0;
            counted  <= 1'b0;
            sample   <= '0;
            measured <= '0;
            done     <= 1'b0;
            fail     <= 1'b0;
        end else begin
            run_seen <= run;
            done     <= 1'b0;

            if (!run) begin
                phase  <= Idle;
                window <= 1'b0;
            end else if (!run_seen) begin
                phase <= Settle;
                timer <= '0;
                trial <= 5'b10000;
                band  <= 5'b10000;
            end else begin
                case (phase)
                    Settle: begin
                        // Open the window only once the last count has stopped
                        if (timer >= 9'(SettleCycles - 1) && !busy) begin
                            phase   <= Window;
                            timer   <= '0;
                            window  <= 1'b1;
                            counted <= 1'b0;
                        end else if (timer < 9'(SettleCycles - 1)) begin
                            timer <= timer + 1'b1;
                        end
                    end

                    Window: begin
                        counted <= counted || busy;
                        if (timer == 9'(WindowCycles - 1)) begin
                            phase  <= Drain;
                            timer  <= '0;
                            window <= 1'b0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    Drain: begin
                        timer <= timer + 1'b1;
                        if (!busy || timer == 9'(DrainCycles - 1)) begin
                            phase  <= Qualify;
                            sample <= count;
                        end
                    end

                    // Take the count only when two samples agree
                    // A count that never started (no fb edges) or would not hold reads as 0,
                    // which clears the trial bit as a band too slow would.
                    Qualify: begin
                        phase    <= Decide;
                        measured <= (counted && sample == count) ? sample : '0;
                    end

                    // Judge search_fail on the final band's own count
                    // A result of 0 takes one more window on band 0 itself, marked by trial 0.
                    Decide: begin
                        timer <= '0;
                        if (trial == 5'd0) begin
                            phase <= Idle;
                            done  <= 1'b1;
                            fail  <= off_target;
                        end else if (trial[0] && band == 5'd1 && !keep) begin
                            phase <= Settle;
                            trial <= '0;
                            band  <= '0;
                        end else if (trial[0]) begin
                            phase <= Idle;
                            done  <= 1'b1;
                            fail  <= keep && band == 5'd31 && off_target;
                            if (!keep)
                                band <= band & ~trial;
                        end else begin
                            phase <= Settle;
                            trial <= trial >> 1;
                            band  <= (keep ? band : band & ~trial) | (trial >> 1);
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
