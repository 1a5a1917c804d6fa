// Writes a word, sleeps, wakes and reads it back, with the clamp and without it.
`timescale 1ns/1ps

module model_sleep_tb;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic [15:0] q_clamped, q_cut;
    logic        sleep = 1'b0;
    logic        pre = 1'b0;
    logic        wl_en = 1'b1;

    damrow clamped (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q_clamped),
                    .SLEEP(sleep), .PRE(pre), .WL_EN(wl_en));
    damrow #(.CLAMP(1'b0)) cut (.CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q_cut),
                                .SLEEP(sleep), .PRE(pre), .WL_EN(wl_en));

    always #10 clk = !clk;

    initial begin
        @(posedge clk) #0.2 {ce, we, address, data} = {1'b1, 1'b1, 4'd9, 16'hC3A5};
        @(posedge clk) #0.2 {ce, we} = 2'b00;
        @(negedge clk) wl_en = 1'b0;
        @(posedge clk) sleep = 1'b1;
        repeat (3) @(posedge clk);
        $display("in sleep: %h %h", q_clamped, q_cut);
        @(posedge clk) begin sleep = 1'b0; pre = 1'b1; end
        #0.2 {ce, we, address} = {1'b1, 1'b0, 4'd9};
        @(negedge clk) begin pre = 1'b0; wl_en = 1'b1; end
        @(posedge clk) #0.2 ce = 1'b0;
        #5 $display("after wake: %h %h", q_clamped, q_cut);
        $finish;
    end

endmodule
