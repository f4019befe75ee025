`timescale 1ns / 1ps

module counter_bench;

    localparam int WINDOW = 4096;

    logic fout, por, sdo, frame;
    logic clk = 1'b0;
    logic por_buffered;
    integer log_file;
    integer cycles_since_release;
    integer frame_cycles;
    logic [12:0] received;

    // por reaches the counter through a 1 ns buffer, so that a por already high at
    // time zero still gives the asynchronous clear an edge
    assign #1 por_buffered = por;

    counter dut (.clk, .por(por_buffered), .fout, .sdo, .frame);

    always #500 clk = ~clk;

    initial log_file = $fopen("counter_events.txt", "w");

    // fout and por from the model's run, a line at each crossing of mid supply
    initial begin : replay
        integer stimulus, fout_level, por_level;
        real at, stop_ns;
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "no +stop_ns");
        stimulus = $fopen("stimulus.txt", "r");
        if (stimulus == 0)
            $fatal(1, "no stimulus.txt");
        while ($fscanf(stimulus, "%f %d %d\n", at, fout_level, por_level) == 3) begin
            #(at - $realtime);
            fout = fout_level[0];
            por = por_level[0];
        end
        if (!$feof(stimulus))
            $fatal(1, "stimulus.txt holds a line that cannot be read");
        #(stop_ns - $realtime);
        $display("replay ended at %.3f", $realtime);
        $finish;
    end

    always @(posedge por_buffered or negedge por_buffered) begin
        $fdisplay(log_file, "por %.3f %0d", $realtime, por_buffered);
        $fflush(log_file);
    end

    always @(posedge fout)
        if (!por_buffered)
            $fdisplay(log_file, "edge %.3f", $realtime);

    // reference window ends, counted from the release of por
    always @(posedge clk or posedge por_buffered)
        if (por_buffered) begin
            cycles_since_release = 0;
        end else begin
            cycles_since_release = cycles_since_release + 1;
            if (cycles_since_release % WINDOW == 0) begin
                $fdisplay(log_file, "window %.3f", $realtime);
                $fflush(log_file);
            end
        end

    // receiver, sampling sdo and frame before the edge moves them
    always @(posedge clk or posedge por_buffered)
        if (por_buffered) begin
            frame_cycles = 0;
            received = '0;
        end else if (frame === 1'b1) begin
            received = {received[11:0], sdo};
            frame_cycles = frame_cycles + 1;
        end else if (frame === 1'b0 && frame_cycles != 0) begin
            $fdisplay(log_file, "frame %.3f %0d %0d", $realtime, received, frame_cycles);
            $fflush(log_file);
            frame_cycles = 0;
        end else if (frame !== 1'b0) begin
            $fdisplay(log_file, "unknown %.3f", $realtime);
            $fflush(log_file);
        end

endmodule
