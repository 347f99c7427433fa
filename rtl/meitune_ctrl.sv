// meitune control logic

`timescale 1ps/1ps

module meitune_ctrl (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        div,
    input  logic        rst_n,
    input  logic        q,
    input  logic        lock,
    input  logic        hi,
    input  logic [1:0]  address,
    input  logic [31:0] write_data,
    input  logic        write,
    output logic [31:0] read_data,
    output logic        en_bias,
    output logic        en_vco,
    output logic        fast,
    output logic        en_cp,
    output logic        preset,
    output logic [4:0]  b,
    output logic [3:0]  t,
    output logic [3:0]  s,
    output logic [2:0]  p,
    output logic [7:0]  d,
    output logic        byp,
    output logic [4:0]  o
);

    // Cycles from a change of s to the sample of hi
    // It must cover the sense cell's settling time, so change it with that figure. The mirror in
    // model/logic.py reads this line.
    localparam int SenseSettleCycles = 32;

    logic        ref_rst_n;
    logic        fb_rst_n;

    logic [15:0] frac;
    logic        frac_write;
    logic [13:0] dtc_gain;
    logic        pd;
    logic        int_mode;
    logic        band_ovr;
    logic [4:0]  band_ctrl;
    logic        lms_en;
    logic [2:0]  lms_mu;
    logic        icp_ovr;
    logic [3:0]  icp_ctrl;

    logic [2:0]  state;
    logic        hold;
    logic        fb_run;
    logic        load;
    logic        search_run;
    logic        search_done;
    logic        search_fail;
    logic [4:0]  band_found;
    logic        detect;
    logic        in_lock;
    logic        lost;
    logic        measure;
    logic        apply;
    logic        trim_measured;
    logic [3:0]  icp_trim;
    logic        lms_run;
    logic        lol_set;
    logic        outside;
    logic        lms_sat_ref;
    logic [13:0] g_status;

    // Reset each clock domain
    // The feedback side is held in reset while the sequencer is off, so a start from off
    // loads the gain preset again. Its release waits for fb edges, which start with the
    // oscillator.
    synchroniser ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    synchroniser fb_reset (.clk(fb), .rst_n(fb_run), .d(1'b1), .q(fb_rst_n));

    // Keep the registers
    regs registers (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .address      (address),
        .write_data   (write_data),
        .write        (write),
        .read_data    (read_data),
        .frac         (frac),
        .frac_write   (frac_write),
        .dtc_gain     (dtc_gain),
        .pd           (pd),
        .int_mode     (int_mode),
        .band_ovr     (band_ovr),
        .band         (band_ctrl),
        .lms_en       (lms_en),
        .lms_mu       (lms_mu),
        .icp_ovr      (icp_ovr),
        .icp_trim     (icp_ctrl),
        .lock         (state == 3'd5),
        .lol_set      (lol_set),
        .search_fail  (search_fail),
        .lms_sat      (lms_sat_ref),
        .state        (state),
        .band_now     (b),
        .icp_trim_now (t),
        .g            (g_status)
    );

    // Hold the settings that the feedback side uses
    // They change only while that side is in reset or held, so they cross without a
    // synchroniser. int_mode and the gain preset take effect through the off state.
    logic [15:0] frac_active;
    logic [13:0] g_preset;
    logic        int_mode_active;
    logic [2:0]  lms_mu_active;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            frac_active     <= 16'h8000;
            g_preset        <= 14'd0;
            int_mode_active <= 1'b0;
            lms_mu_active   <= 3'd0;
        end else if (state == 3'd0) begin
            frac_active     <= frac;
            g_preset        <= dtc_gain;
            int_mode_active <= int_mode;
            lms_mu_active   <= lms_mu;
        end else if (load) begin
            frac_active     <= frac;
            lms_mu_active   <= lms_mu;
        end
    end

    // Sequence the start-up
    sequencer control (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .pd            (pd),
        .band_ovr      (band_ovr),
        .frac_write    (frac_write),
        .search_done   (search_done),
        .trim_measured (trim_measured),
        .locked        (in_lock),
        .lost          (lost),
        .state         (state),
        .en_bias       (en_bias),
        .en_vco        (en_vco),
        .fast          (fast),
        .en_cp         (en_cp),
        .preset        (preset),
        .hold          (hold),
        .fb_run        (fb_run),
        .load          (load),
        .search_run    (search_run),
        .detect        (detect),
        .measure       (measure),
        .apply         (apply),
        .lms_run       (lms_run),
        .lol_set       (lol_set)
    );

    // Search the band
    band_search search (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .fb       (fb),
        .fb_rst_n (fb_rst_n),
        .run      (search_run),
        .int_mode (int_mode_active),
        .frac     (frac_active),
        .band     (band_found),
        .done     (search_done),
        .fail     (search_fail)
    );

    assign b = band_ovr ? band_ctrl : band_found;

    // Detect lock
    synchroniser lock_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lock), .q(outside));

    lock_detect detector (
        .clk     (ref_clk),
        .rst_n   (ref_rst_n),
        .enable  (detect),
        .outside (outside),
        .locked  (in_lock),
        .lost    (lost)
    );

    // Trim the pump from the sense cell
    pump_trim #(.SettleCycles(SenseSettleCycles)) trim (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .hi       (hi),
        .measure  (measure),
        .apply    (apply),
        .track    (state == 3'd5),
        .s        (s),
        .icp_trim (icp_trim),
        .measured (trim_measured)
    );

    assign t = icp_ovr ? icp_ctrl : icp_trim;

    // Run the accumulator and LMS on the DTC output
    logic        hold_fb;
    logic [14:0] residue;
    logic [14:0] residue_ahead;
    logic        frac_zero;
    logic [13:0] g;
    logic        lms_sat;
    logic        release_fb;
    logic        lms_enable;

    // Synchronise the release rather than hold, so that the feedback side leaves reset held
    synchroniser release_sync (.clk(fb), .rst_n(fb_rst_n), .d(!hold), .q(release_fb));
    assign hold_fb = !release_fb;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            lms_enable <= 1'b0;
        else
            lms_enable <= lms_en && lms_run;
    end

    // hold follows every reset of the fb side, and preloads the accumulator
    frac_acc #(.PreloadInHold(1)) accumulator (
        .clk          (fb),
        .div          (div),
        .rst_n        (fb_rst_n),
        .int_mode     (int_mode_active),
        .hold         (hold_fb),
        .frac         (frac_active),
        .p            (p),
        .residue      (residue),
        .residue_ahead (residue_ahead),
        .frac_zero    (frac_zero)
    );

    dtc_lms lms (
        .clk          (fb),
        .rst_n        (fb_rst_n),
        .int_mode     (int_mode_active),
        .hold         (hold_fb),
        .lms_en       (lms_enable),
        .lms_mu       (lms_mu_active),
        .g_preset     (g_preset),
        .residue      (residue),
        .residue_ahead (residue_ahead),
        .frac_zero    (frac_zero),
        .q            (q),
        .d            (d),
        .o            (o),
        .byp          (byp),
        .g            (g),
        .lms_sat      (lms_sat)
    );

    // Bring G and lms_sat to the reference side for STATUS
    // G is taken only when two synchronised samples agree, so a word caught while it
    // changes is never shown.
    logic [13:0] g_meta;
    logic [13:0] g_sample;
    logic [13:0] g_previous;

    synchroniser sat_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(lms_sat), .q(lms_sat_ref));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            g_meta     <= '0;
            g_sample   <= '0;
            g_previous <= '0;
            g_status   <= '0;
        end else begin
            g_meta     <= g;
            g_sample   <= g_meta;
            g_previous <= g_sample;
            if (g_sample == g_previous)
                g_status <= g_sample;
        end
    end

endmodule
