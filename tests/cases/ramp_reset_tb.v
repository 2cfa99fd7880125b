// Reset of the synthesised logic while BIAS_OK is low on a supply ramp with EN tied high
`timescale 1ns/10ps

module ramp_reset_tb;
    reg        clk = 1'b0;
    reg        en = 1'b1;
    reg        bias_ok = 1'b0;
    reg  [3:0] lvl = 4'd0;
    reg        retrim = 1'b0;
    reg  [1:0] retrim_period = 2'd0;
    reg        cmp = 1'b0;
    wire [6:0] trim;
    wire [3:0] ref_word;
    wire [3:0] att_word;
    wire       search, th_en, done, alarm, cmp_clk, ser, off, bias_en;

    diecal_ctrl dut (
        .CLK(clk), .EN(en), .BIAS_OK(bias_ok), .LVL(lvl), .RETRIM(retrim),
        .RETRIM_PERIOD(retrim_period), .CMP(cmp),
        .TRIM(trim), .SEARCH(search), .TH_EN(th_en), .DONE(done), .ALARM(alarm),
        .CMP_CLK(cmp_clk), .SER(ser), .REF(ref_word), .ATT(att_word), .OFF(off), .BIAS_EN(bias_en)
    );

    always #500 clk = ~clk;

    integer unknown_outputs = 0;
    integer failures = 0;
    integer cycle;
    integer done_cycle = -1;

    wire [22:0] outputs = {trim, search, th_en, done, alarm, cmp_clk, ser, ref_word, att_word, off, bias_en};

    task check_reset;
        begin
            if (^outputs === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                $display("unknown output at %0t ns: %b", $time, outputs);
            end else if (done || alarm || search || th_en || trim != 7'd64 || !off || ser
                         || ref_word != 4'b0000 || att_word != 4'b1111) begin
                failures = failures + 1;
                $display("output not at its reset value at %0t ns: %b", $time, outputs);
            end
        end
    endtask

    initial begin
        // flip-flops start unknown, as on a supply ramp; BIAS_OK holds them in reset
        #1;
        for (cycle = 0; cycle < 20; cycle = cycle + 1) begin
            @(posedge clk);
            #250 check_reset;
            @(negedge clk);
            #250 check_reset;
        end

        // bias up: the search runs with CMP low and DONE rises once
        bias_ok = 1'b1;
        for (cycle = 1; cycle <= 60; cycle = cycle + 1) begin
            @(posedge clk);
            #250;
            if (^outputs === 1'bx) begin
                unknown_outputs = unknown_outputs + 1;
                $display("unknown output at %0t ns: %b", $time, outputs);
            end
            if (done && done_cycle < 0)
                done_cycle = cycle;
            if (!done && done_cycle >= 0) begin
                failures = failures + 1;
                $display("DONE fell at %0t ns", $time);
            end
        end
        if (done_cycle < 0 || done_cycle > 40) begin
            failures = failures + 1;
            $display("DONE came at cycle %0d after BIAS_OK", done_cycle);
        end
        if (trim != 7'd127) begin
            failures = failures + 1;
            $display("with CMP low throughout the search kept every bit, yet TRIM is %0d", trim);
        end
        $display("done_cycle = %0d", done_cycle);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
