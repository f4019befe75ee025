`timescale 1ns / 1ps

module counter (
    input  logic clk,
    input  logic por,
    input  logic fout,
    output logic sdo,
    output logic frame
);

    localparam int WINDOW_BITS = 12;
    localparam int CODE_BITS = 13;
    localparam logic [CODE_BITS-1:0] FULL_SCALE = '1;

    logic [WINDOW_BITS-1:0] divider;
    logic window_end;
    logic request;
    logic served_meta, served_sync, served_seen;
    logic arrival, zero_due, frame_due;
    logic [CODE_BITS-1:0] due_code;
    logic [CODE_BITS-1:0] queued_code;
    logic queued;
    logic [CODE_BITS-1:0] shifter;
    logic [3:0] bits_left;

    logic request_meta, request_sync, request_served;
    logic [CODE_BITS-1:0] count, count_next, holding;

    // fout domain
    assign count_next = (count == FULL_SCALE) ? count : count + 1'b1;

    always_ff @(posedge fout or posedge por)
        if (por) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            request_served <= 1'b0;
            count <= '0;
            holding <= '0;
        end else begin
            request_meta <= request;
            request_sync <= request_meta;
            request_served <= request_sync;
            // the edge that sees the request still belongs to the closing window
            if (request_sync != request_served) begin
                holding <= count_next;
                count <= '0;
            end else begin
                count <= count_next;
            end
        end

    // clk domain
    assign window_end = (divider == {WINDOW_BITS{1'b1}});
    assign arrival = (served_sync != served_seen);
    // A request not yet acknowledged is held rather than toggled again, since
    // a second toggle would cancel it and merge two windows into one code.
    assign zero_due = window_end && (request != served_sync);
    assign frame_due = arrival || zero_due;
    assign due_code = arrival ? holding : '0;

    always_ff @(posedge clk or posedge por)
        if (por) begin
            divider <= '0;
            request <= 1'b0;
            served_meta <= 1'b0;
            served_sync <= 1'b0;
            served_seen <= 1'b0;
            queued_code <= '0;
            queued <= 1'b0;
            shifter <= '0;
            bits_left <= '0;
            frame <= 1'b0;
        end else begin
            divider <= divider + 1'b1;
            served_meta <= request_served;
            served_sync <= served_meta;
            served_seen <= served_sync;

            if (window_end && !zero_due)
                request <= ~request;

            // frame queue
            if (bits_left == 0 && (queued || frame_due)) begin
                shifter <= queued ? queued_code : due_code;
                bits_left <= 4'(CODE_BITS);
                frame <= 1'b1;
                queued <= queued && frame_due;
                if (frame_due)
                    queued_code <= due_code;
            end else begin
                if (frame_due) begin
                    queued_code <= due_code;
                    queued <= 1'b1;
                end
                if (bits_left != 0) begin
                    shifter <= shifter << 1;
                    bits_left <= bits_left - 1'b1;
                    frame <= (bits_left != 1);
                end
            end
        end

    assign sdo = shifter[CODE_BITS-1];

endmodule
