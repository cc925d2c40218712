// keeprail encoder testbench

`timescale 1ns / 1ps

module logic_tb;
    parameter int TAPS = 64;
    parameter int WAIT = 2;
    parameter int MAX_REPORTS = 20;

    localparam real PERIOD_NS = 20.0;
    localparam int VALID_CYCLES = WAIT + 12;
    localparam int RELEASE_CYCLES = 8;
    localparam int HOLD_CYCLES = 4;

    localparam int NORMAL = 0;
    localparam int SHORT_HIGH = 1;
    localparam int SHORT_LOW = 2;

    logic clk = 1'b0;
    logic rst_n;
    logic done = 1'b0;
    logic [TAPS-1:0] therm = '0;
    logic [5:0] trim = '0;
    logic [6:0] code;
    logic valid;

    keeprail_encoder #(.TAPS(TAPS), .WAIT(WAIT)) dut (
        .clk(clk), .rst_n(rst_n), .done(done), .therm(therm), .trim(trim),
        .code(code), .valid(valid));

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // count valid pulses
    int valid_rises = 0;

    always @(posedge valid)
        valid_rises++;

    int errors = 0;
    int conversions = 0;

    function automatic void report(input int index, input string what);
        errors++;
        if (errors <= MAX_REPORTS)
            $display("miss: vector %0d at %0t ps: %s", index, $time, what);
    endfunction

    // Poll at the falling clock edge, where the outputs are settled.
    task automatic wait_valid(input logic level, input int cycles, output bit seen);
        seen = 1'b0;
        for (int n = 0; n < cycles && !seen; n++) begin
            @(negedge clk);
            seen = (valid === level);
        end
    endtask

    task automatic wait_rises(input int count, input int cycles, output bit seen);
        seen = 1'b0;
        for (int n = 0; n < cycles && !seen; n++) begin
            @(negedge clk);
            seen = (valid_rises >= count) && (valid === 1'b1);
        end
    endtask

    task automatic check_code(input int index, input int expected);
        if (code !== 7'(expected))
            report(index, $sformatf("code %0d, expected %0d", code, expected));
    endtask

    // Lower done and check that valid stays up until the synchroniser has seen it.
    task automatic release_done(input int index, input int delay_ps);
        bit seen;
        #(delay_ps / 1000.0) done = 1'b0;
        @(negedge clk);
        if (valid !== 1'b1)
            report(index, "valid fell within one clock of done");
        wait_valid(1'b0, RELEASE_CYCLES, seen);
        if (!seen)
            report(index, "valid did not fall after done fell");
    endtask

    int file;
    int count;
    int fields;
    int index = 0;
    int kind;
    logic [TAPS-1:0] vector_therm;
    logic [5:0] vector_trim;
    int expected;
    int setup_ps;
    int pulse_ps;
    int release_ps;
    string path;
    bit holding = 1'b0;
    bit seen;
    int rises_before;

    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // reset
        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        #3.7 rst_n = 1'b1;
        repeat (2) @(negedge clk);

        if ($fscanf(file, "%d\n", count) != 1)
            $fatal(1, "no vector count in %s", path);

        repeat (count) begin
            fields = $fscanf(file, "%d %h %h %d %d %d %d\n", kind, vector_therm, vector_trim,
                             expected, setup_ps, pulse_ps, release_ps);
            if (fields != 7)
                $fatal(1, "garbled vector line %0d in %s", index + 1, path);
            rises_before = valid_rises;

            // finish the held conversion
            if (holding && kind != SHORT_LOW) begin
                release_done(index, release_ps);
                holding = 1'b0;
            end

            case (kind)
                NORMAL, SHORT_HIGH: begin
                    therm = vector_therm;
                    trim = vector_trim;
                    #(setup_ps / 1000.0);
                    if (valid !== 1'b0)
                        report(index, "valid high before done rose");
                    done = 1'b1;
                    if (kind == SHORT_HIGH)
                        #(pulse_ps / 1000.0) done = 1'b0;
                    wait_valid(1'b1, VALID_CYCLES, seen);
                    if (!seen)
                        report(index, "no valid");
                    check_code(index, expected);
                end

                // The previous conversion still holds done and valid high here.
                SHORT_LOW: begin
                    if (!holding)
                        $fatal(1, "vector %0d drops done but no conversion is held", index);
                    #(release_ps / 1000.0) done = 1'b0;
                    #(pulse_ps / 2000.0);
                    therm = vector_therm;
                    trim = vector_trim;
                    #(pulse_ps / 2000.0) done = 1'b1;
                    wait_rises(rises_before + 1, VALID_CYCLES + 2, seen);
                    if (!seen)
                        report(index, "no valid after a short low gap in done");
                    check_code(index, expected);
                end

                default:
                    $fatal(1, "vector %0d has kind %0d", index, kind);
            endcase

            // check that code and valid hold
            if (kind == SHORT_HIGH) begin
                wait_valid(1'b0, RELEASE_CYCLES, seen);
                if (!seen)
                    report(index, "valid did not fall after a short done pulse");
                check_code(index, expected);
            end else begin
                repeat (HOLD_CYCLES) begin
                    @(negedge clk);
                    if (valid !== 1'b1)
                        report(index, "valid fell while done was high");
                end
                check_code(index, expected);
                holding = 1'b1;
            end

            if (valid_rises != rises_before + 1)
                report(index, $sformatf("%0d valid pulses for one conversion",
                                        valid_rises - rises_before));
            conversions++;
            index++;
        end
        $fclose(file);

        // end the last conversion
        rises_before = valid_rises;
        if (holding)
            release_done(index, 1234);
        repeat (RELEASE_CYCLES) @(negedge clk);
        if (valid !== 1'b0 || valid_rises != rises_before)
            report(index, "valid rose with done low");

        $display("summary conversions %0d valid_rises %0d errors %0d", conversions, valid_rises,
                 errors);
        $finish;
    end
endmodule
