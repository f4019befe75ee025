`timescale 1ns / 1ps

module reset_test;

    logic clk = 1'b0;
    logic por = 1'bx;
    logic fout = 1'b0;
    logic sdo, frame;
    logic sdo_unknown = 1'b0;
    logic frame_unknown = 1'b0;
    logic watching = 1'b0;

    counter dut (.clk, .por, .fout, .sdo, .frame);

    always #500 clk = ~clk;

    // fout runs at 200 kHz once it is let go
    logic fout_running = 1'b0;
    always #2500 if (fout_running) fout = ~fout;

    always @(clk or fout or sdo or frame)
        if (watching) begin
            if ($isunknown(sdo))
                sdo_unknown = 1'b1;
            if ($isunknown(frame))
                frame_unknown = 1'b1;
        end

    // por from an unknown power-up state, fout low through reset, then two windows idle and two running
    initial begin
        #100 por = 1'b1;
        #5 watching = 1'b1;
        #10000 por = 1'b0;
        #(2.5 * 4096 * 1000) fout_running = 1'b1;
        #(2 * 4096 * 1000);
        $display("unknown_outputs = %0d", int'(sdo_unknown) + int'(frame_unknown));
        $finish;
    end

endmodule
