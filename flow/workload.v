// Power workload of meitune_ctrl

`timescale 1ps/1ps

module workload;

    localparam real RefPeriod = 10000.0;
    localparam real FbHigh = 1600.0;
    localparam real SamplerDelay = 700.0;
    localparam real DtcDelay = 800.0;
    localparam real TrimStep = 3.7;
    localparam real WindowPs = 10.0e6;

    reg         ref_clk = 1'b0;
    reg         fb = 1'b0;
    reg         div = 1'b0;
    reg         rst_n = 1'b0;
    reg         q = 1'b0;
    reg         lock = 1'b0;
    reg  [1:0]  address = 2'd3;
    reg  [31:0] write_data = 32'd0;
    reg         write = 1'b0;
    wire [31:0] read_data;
    wire        en_bias, en_vco, fast, en_cp, preset, byp;
    wire [4:0]  b, o;
    wire [3:0]  t, s;
    wire [2:0]  p;
    wire [7:0]  d;
    wire        hi = s > 4'd6;

    meitune_ctrl dut (
        .ref_clk(ref_clk), .fb(fb), .div(div), .rst_n(rst_n), .q(q), .lock(lock), .hi(hi),
        .address(address), .write_data(write_data), .write(write), .read_data(read_data),
        .en_bias(en_bias), .en_vco(en_vco), .fast(fast), .en_cp(en_cp), .preset(preset),
        .b(b), .t(t), .s(s), .p(p), .d(d), .byp(byp), .o(o)
    );

    always #(RefPeriod / 2) ref_clk = !ref_clk;

    // Write one register between reference edges
    task write_register(input [1:0] where, input [31:0] value);
        begin
            @(negedge ref_clk);
            address = where;
            write_data = value;
            write = 1'b1;
            @(negedge ref_clk);
            write = 1'b0;
            address = 2'd3;
        end
    endtask

    // Oscillator output period
    // Each band is 13 MHz below the last from 1.45 GHz while vtune is preset, so the search
    // settles on band 18 for 0x9000. Once the loop closes the output sits at 12.125 f_ref, and
    // the converter's step is 2.6 % off the DTC_GAIN reset value to leave LMS some work.
    function real output_period(input closed, input [4:0] band);
        output_period = closed ? RefPeriod / 12.125 : 1.0e6 / (1450.0 - 13.0 * band);
    endfunction

    real divider_edge;
    real feedback_edge;
    real reference_edge;
    real error;
    real step_ps;
    reg [8*256-1:0] vcd;

    // Run the divider and converter
    // The divider edge advances by the modulus that the logic set on its last edge, and the
    // converter adds its own delay and the code that the logic set. A slow phase pull stands in
    // for the loop filter.
    initial begin
        step_ps = 32.0 * (RefPeriod / 12.125) / 5700.0;
        wait (en_vco);
        divider_edge = $realtime + 2000.0;
        forever begin
            #(divider_edge - $realtime) div = 1'b1;
            feedback_edge = divider_edge + DtcDelay + (byp ? 0.0 : d * step_ps);
            #(feedback_edge - $realtime) fb = 1'b1;
            reference_edge = RefPeriod * $floor(feedback_edge / RefPeriod + 0.5)
                             + (o - 16.0) * TrimStep;
            error = feedback_edge - reference_edge;
            #(SamplerDelay) q = error > 0.0;
            #(FbHigh - SamplerDelay) fb = 1'b0;
            div = 1'b0;
            divider_edge = divider_edge + (8 + p) * output_period(!preset, b);
            if (!preset)
                divider_edge = divider_edge - 0.05 * error;
            if (!en_vco)
                wait (en_vco);
        end
    end

    // Start, lock and record the LMS run
    initial begin
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        write_register(2'd0, 32'h9000);
        write_register(2'd2, 32'hAF80);
        $display("workload: sequencer started at FRAC 0x9000");

        wait (read_data[0] === 1'b1);
        $display("workload: locked in band %0d at %0.2f us", read_data[11:7], $realtime / 1.0e6);

        #(2.0e6);
        $display("workload: recording %0.1f us of LMS from %0.2f us", WindowPs / 1.0e6, $realtime / 1.0e6);
        if (!$value$plusargs("vcd=%s", vcd))
            vcd = "workload.vcd";
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(WindowPs);
        $dumpflush;
        $display("workload: G %0d, icp_trim %0d, state %0d, lms_sat %0d", read_data[29:16],
                 read_data[15:12], read_data[6:4], read_data[3]);
        $finish;
    end

    // Stop a workload that never locks
    initial begin
        #(200.0e6);
        $display("workload: no lock after 200 us");
        $fatal(1);
    end

endmodule
