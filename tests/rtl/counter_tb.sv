// Drives the window counter with ideal clocks and prints one line per case for tests/test_counter.py.
`timescale 1ns / 1ps

module counter_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osc = 1'b0;
    logic [11:0] band_lo;
    logic [11:0] band_hi;
    logic [11:0] count;
    logic        pass;
    logic        done;

    real clk_half_ns = 50.0;
    real osc_half_ns = 0.0;

    korbist_counter dut (.*);

    always #(clk_half_ns) clk = ~clk;

    // OSCILLATOR
    // A half period of zero stops the oscillation.
    initial forever begin
        if (osc_half_ns > 0.0) begin
            #(osc_half_ns) osc = ~osc;
        end else begin
            osc = 1'b0;
            #(10.0);
        end
    end

    task automatic run(input string name, input real clk_mhz, input real osc_khz,
                       input int low, input int high);
        clk_half_ns = 500.0 / clk_mhz;
        osc_half_ns = (osc_khz > 0.0) ? 5.0e5 / osc_khz : 0.0;
        band_lo = 12'(low);
        band_hi = 12'(high);
        repeat (4) @(posedge clk);
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        @(posedge clk);
        $display("case %s count %0d pass %b done %b", name, count, pass, done);
    endtask

    initial begin
        band_lo = '0;
        band_hi = '0;
        #(333.0);
        rst_n = 1'b1;

        run("good_10mhz", 10.0, 200.0, 15, 26);
        run("good_1mhz", 1.0, 200.0, 154, 256);
        run("fast_800khz_1mhz", 1.0, 800.0, 154, 256);
        run("fast_1200khz_1mhz", 1.0, 1200.0, 154, 256);
        run("dead_10mhz", 10.0, 0.0, 15, 26);
        run("saturates", 1.0, 5000.0, 154, 256);
        run("good_20mhz", 20.0, 200.0, 7, 13);

        // RESET IN A WINDOW
        clk_half_ns = 50.0;
        osc_half_ns = 2500.0;
        start = 1'b1;
        repeat (4) @(posedge clk);
        start = 1'b0;
        repeat (100) @(posedge clk);
        rst_n = 1'b0;
        #(1.0);
        $display("case reset count %b pass %b done %b", count, pass, done);
        $finish;
    end

endmodule
