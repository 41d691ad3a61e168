// ----------------------------------------------------------------------------
//  trim_tb.sv    snib_trim on vectors from a file
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [13:0] n_lo;
    logic [13:0] n_hi;
    logic [3:0]  c0;
    logic        done;
    logic        no_span;
    logic        move_up;
    logic        move_down;
    logic        fail;
    logic        thin;
    logic [5:0]  margin;
    logic [3:0]  code;

    integer      input_file;
    integer      output_file;
    integer      fields;
    integer      lo_value;
    integer      hi_value;
    integer      c0_value;
    integer      cycles;
    string       input_name;
    string       output_name;

    snib_trim dut (.*);

    always #5 clk = ~clk;

    initial begin
        if (!$value$plusargs("vectors=%s", input_name) || !$value$plusargs("results=%s", output_name)) begin
            $display("FATAL: +vectors and +results are required");
            $finish(1);
        end
        input_file  = $fopen(input_name, "r");
        output_file = $fopen(output_name, "w");
        if (input_file == 0 || output_file == 0) begin
            $display("FATAL: cannot open %s or %s", input_name, output_name);
            $finish(1);
        end

        repeat (2) @(posedge clk);
        rst_n <= 1'b1;
        @(posedge clk);

        while (!$feof(input_file)) begin
            fields = $fscanf(input_file, "%d %d %d\n", lo_value, hi_value, c0_value);
            if (fields != 3) begin
                $display("FATAL: unparsed vector line");
                $finish(1);
            end
            n_lo  <= lo_value[13:0];
            n_hi  <= hi_value[13:0];
            c0    <= c0_value[3:0];
            start <= 1'b1;
            @(posedge clk);
            start  <= 1'b0;
            cycles = 0;
            while (!done) begin
                @(posedge clk);
                cycles = cycles + 1;
                if (cycles > 1000) begin
                    $display("FATAL: no done for %0d %0d", lo_value, hi_value);
                    $finish(1);
                end
            end
            $fdisplay(output_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                      lo_value, hi_value, c0_value, no_span, move_up, move_down, fail, code,
                      thin, margin);
        end
        $fclose(output_file);
        $display("DONE");
        $finish(0);
    end

endmodule
