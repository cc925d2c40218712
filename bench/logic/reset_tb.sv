// keeprail encoder reset testbench

`timescale 1ns / 1ps

module reset_tb;
    parameter int TAPS = 64;
    parameter int WAIT = 2;
    parameter int MAX_REPORTS = 20;

    localparam real PERIOD_NS = 20.0;
    localparam int IDLE_CYCLES = 10;
    localparam int VALID_CYCLES = WAIT + 12;
    localparam int CODE = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic done = 1'b0;
    logic [TAPS-1:0] therm = 'x;
    logic [5:0] trim = 'x;
    logic [6:0] code;
    logic valid;

    keeprail_encoder #(.TAPS(TAPS), .WAIT(WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .done(done), .therm(therm), .trim(trim),
        .code(code), .valid(valid));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int samples = 0;
    int unknown_outputs = 0;
    int errors = 0;

    function automatic void report(input string what);
        errors++;
        if (errors <= MAX_REPORTS)
            $display("miss: at %0t ps: %s", $time, what);
    endfunction

    // Count each output with an x or z bit, and any other value than 0.
    function automatic void sample(input string where);
        samples++;
        if ($isunknown(code)) begin
            unknown_outputs++;
            if (unknown_outputs <= MAX_REPORTS)
                $display("unknown: code %b %s at %0t ps", code, where, $time);
        end else if (code !== 7'd0)
            report($sformatf("code %0d %s", code, where));
        if ($isunknown(valid)) begin
            unknown_outputs++;
            if (unknown_outputs <= MAX_REPORTS)
                $display("unknown: valid %b %s at %0t ps", valid, where, $time);
        end else if (valid !== 1'b0)
            report($sformatf("valid high %s", where));
    endfunction

    // Sample just after each clock edge for a number of cycles.
    task automatic sample_edges(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #0.001 sample(where);
            @(negedge clk);
            #0.001 sample(where);
        end
    endtask

    // Release reset at a given phase after a rising clock edge.
    task automatic release_at(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
        rst_n = 1'b1;
        #0.001 sample("at reset release");
        sample_edges(IDLE_CYCLES, "after reset release");
    endtask

    task automatic reenter(input real phase_ns);
        release_at(phase_ns);
        #2.1 rst_n = 1'b0;
        #0.001 sample("at reset entry");
        sample_edges(2, "during reset");
    endtask

    task automatic convert(input int expected);
        bit seen;
        therm = '0;
        for (int i = 0; i < CODE; i++)
            therm[i] = 1'b1;
        trim = '0;
        #3.3 done = 1'b1;
        seen = 1'b0;
        for (int n = 0; n < VALID_CYCLES && !seen; n++) begin
            @(negedge clk);
            seen = (valid === 1'b1);
        end
        if (!seen)
            report("no valid after reset");
        else if (code !== 7'(expected))
            report($sformatf("code %0d after reset, expected %0d", code, expected));
    endtask

    initial begin
        // assert reset before any clock edge
        #1 rst_n = 1'b0;
        #1 sample("before the first clock");
        sample_edges(4, "during reset");

        // release at several clock phases with therm and trim unknown
        reenter(0.0);
        reenter(0.001);
        reenter(3.3);
        reenter(9.999);
        reenter(10.0);
        reenter(10.001);
        reenter(19.999);
        reenter(20.0);
        release_at(7.0);

        // reset while a conversion holds valid
        convert(CODE);
        #4.4 rst_n = 1'b0;
        #0.5 sample("with done high, inside reset");
        sample_edges(3, "during reset with done high");

        // release with done still high, which starts no conversion
        release_at(12.5);
        #1.7 done = 1'b0;
        sample_edges(4, "after done fell");

        // check that the next conversion works
        convert(CODE);

        $display("summary samples %0d unknown_outputs %0d errors %0d", samples, unknown_outputs,
                 errors);
        $finish;
    end
endmodule
