// Start-up sequencer

`timescale 1ps/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       band_ovr,
    input  logic       frac_write,
    input  logic       search_done,
    input  logic       trim_measured,
    input  logic       locked,
    input  logic       lost,
    output logic [2:0] state,
    output logic       en_bias,
    output logic       en_vco,
    output logic       fast,
    output logic       en_cp,
    output logic       preset,
    output logic       hold,
    output logic       fb_run,
    output logic       load,
    output logic       search_run,
    output logic       detect,
    output logic       measure,
    output logic       apply,
    output logic       lms_run,
    output logic       lol_set
);

    localparam logic [2:0] Off = 3'd0;
    localparam logic [2:0] Bias = 3'd1;
    localparam logic [2:0] Oscillator = 3'd2;
    localparam logic [2:0] Search = 3'd3;
    localparam logic [2:0] Close = 3'd4;
    localparam logic [2:0] Locked = 3'd5;

    localparam int BiasCycles = 100;
    localparam int OscillatorCycles = 50;
    localparam int QuietCycles = 8;
    localparam int RetryCycles = 4096;

    typedef enum logic [1:0] {Quiet, Trials, Ready} search_phase_t;

    search_phase_t search_phase;
    logic [11:0]   timer;

    // Decode the analog controls
    assign en_bias = state != Off;
    assign en_vco = state >= Oscillator;
    assign fast = state == Oscillator;
    assign en_cp = state >= Close;
    assign preset = state < Close;
    assign hold = state < Close;
    // Start the pump trim only after the bias wait, because a replica current still rising
    // reads low and pushes the successive approximation up
    assign measure = state == Oscillator || state == Search;
    assign lms_run = state == Locked;
    assign search_run = state == Search && search_phase == Trials;

    // Clear the lock detector for a cycle after a loss, so that lock needs 64 fresh cycles
    assign detect = state >= Close && !lol_set;

    // Step through the states
    // The new FRAC and lms_mu are loaded only after the quiet cycles of the search, so that
    // the feedback side has seen hold and the LMS stop before either word changes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= Off;
            search_phase <= Quiet;
            timer        <= '0;
            fb_run       <= 1'b0;
            load         <= 1'b0;
            apply        <= 1'b0;
            lol_set      <= 1'b0;
        end else begin
            timer   <= timer + 1'b1;
            load    <= 1'b0;
            apply   <= 1'b0;
            lol_set <= 1'b0;
            fb_run  <= state != Off && !pd;

            if (pd) begin
                state <= Off;
            end else begin
                case (state)
                    Off: begin
                        state <= Bias;
                        timer <= '0;
                    end

                    Bias: begin
                        if (timer == 12'(BiasCycles - 1)) begin
                            state <= Oscillator;
                            timer <= '0;
                        end
                    end

                    Oscillator: begin
                        if (timer == 12'(OscillatorCycles - 1)) begin
                            state        <= Search;
                            search_phase <= Quiet;
                            timer        <= '0;
                        end
                    end

                    Search: begin
                        case (search_phase)
                            Quiet: begin
                                if (timer == 12'(QuietCycles - 1)) begin
                                    load         <= 1'b1;
                                    if (band_ovr)
                                        search_phase <= Ready;
                                    else
                                        search_phase <= Trials;
                                end
                            end

                            Trials: begin
                                if (search_done)
                                    search_phase <= Ready;
                            end

                            // Keep hold for a cycle after load, because hold preloads the
                            // accumulator with FRAC and its first sum must find that word settled
                            default: begin
                                if (trim_measured && !load) begin
                                    state <= Close;
                                    apply <= 1'b1;
                                    timer <= '0;
                                end
                            end
                        endcase

                        if (frac_write) begin
                            search_phase <= Quiet;
                            timer        <= '0;
                        end
                    end

                    // Retry through search after RetryCycles without lock. With band_ovr set,
                    // search skips its trials, so the retry only presets vtune again and
                    // repeats the pump trim.
                    Close: begin
                        if (locked) begin
                            state <= Locked;
                        end else if (frac_write || timer == 12'(RetryCycles - 1)) begin
                            state        <= Search;
                            search_phase <= Quiet;
                            timer        <= '0;
                        end
                    end

                    Locked: begin
                        if (frac_write) begin
                            state        <= Search;
                            search_phase <= Quiet;
                            timer        <= '0;
                        end else if (lost) begin
                            state   <= Close;
                            lol_set <= 1'b1;
                            timer   <= '0;
                        end
                    end

                    default: state <= Off;
                endcase
            end
        end
    end

endmodule
