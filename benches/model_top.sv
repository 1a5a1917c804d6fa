// Drives the damrow model through writes, reads and one sleep, and times its access and wake-up.
`timescale 1ns/1ps

module model_top;

    localparam real PERIOD = 20.0;
    localparam real LAUNCH = 0.2;     // pins change after a rising edge, as from flops

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [15:0] q;
    logic        sleep = 1'b0;
    logic        pre = 1'b0;
    logic        wl_en = 1'b1;

    damrow macro (
        .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q),
        .SLEEP(sleep), .PRE(pre), .WL_EN(wl_en)
    );

    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = !clk;
    end

    task automatic launch(input logic enable, input logic write, input logic [3:0] word,
                          input logic [15:0] value);
        @(posedge clk);
        #(LAUNCH);
        ce = enable;
        we = write;
        address = word;
        data = value;
    endtask

    // Time from the rising edge that performs a read to the last Q bit settling on its word
    task automatic timed_read(input logic [15:0] expected, output real delay);
        real edge_time;
        @(posedge clk);
        edge_time = $realtime;
        fork
            wait (q === expected);
            #(PERIOD / 2);
        join_any
        disable fork;
        if (q !== expected)
            $fatal(1, "model bench: read %h, expected %h", q, expected);
        delay = $realtime - edge_time;
    endtask

    real access;
    real wake;
    real wake_edge;

    initial begin
        // WRITES, THEN READS WITH EVERY BIT TOGGLING
        // Launched at edges 1 to 5, performed at edges 2 to 6
        fork
            begin
                launch(1, 1, 4'd1, 16'hAAAA);
                launch(1, 1, 4'd2, 16'h5555);
                launch(1, 0, 4'd1, 'x);
                launch(1, 0, 4'd2, 'x);
                launch(0, 0, 'x, 'x);
            end
            begin
                repeat (3) @(posedge clk);
                timed_read(16'hAAAA, access);
                timed_read(16'h5555, access);
            end
        join

        // SLEEP AND WAKE, WITH THE CONTROLLER'S EDGES
        @(negedge clk) wl_en = 1'b0;
        @(posedge clk) sleep = 1'b1;
        repeat (3) @(posedge clk);
        if (q !== '0)
            $fatal(1, "model bench: Q is %h in sleep", q);
        @(posedge clk);
        wake_edge = $realtime;
        sleep = 1'b0;
        pre = 1'b1;
        #(LAUNCH);
        ce = 1'b1;
        we = 1'b0;
        address = 4'd1;
        @(negedge clk);
        pre = 1'b0;
        wl_en = 1'b1;
        @(posedge clk);
        #(LAUNCH) ce = 1'b0;
        wait (q === 16'hAAAA || $realtime > wake_edge + 2 * PERIOD);
        if (q !== 16'hAAAA)
            $fatal(1, "model bench: first read after the wake gave %h", q);
        wake = $realtime - wake_edge;

        $display("model bench: access_ns = %.4f", access);
        $display("model bench: wake_ns = %.4f", wake);
        $display("model bench: done");
        $finish;
    end

endmodule
