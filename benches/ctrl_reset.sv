`timescale 1ns/1ps

module ctrl_reset;

    localparam real PERIOD = 20.0;
    localparam int  UNITS = 8;          // every mix of the three choices below
    localparam int  AFTER = 10;         // cycles sampled after a release
    localparam int  SHOWN = 20;

    // The clock is unknown until 10 ns, then runs with rising edges at 20 ns + n PERIOD.
    logic clk = 1'bx;
    logic [UNITS-1:0] rst_n = 'x;
    logic [UNITS-1:0] sleep_req = 'x;
    logic [UNITS-1:0] sleep, pre, wl_en;
    logic [UNITS-1:0] done = '0;

    initial begin
        #10 clk = 1'b0;
        forever #(PERIOD / 2) clk = !clk;
    end

    // SAMPLES
    int checks = 0;
    int unknown = 0;

    task automatic sample(input int unit, input string when);
        logic [2:0] outputs;

        outputs = {sleep[unit], pre[unit], wl_en[unit]};
        for (int index = 0; index < 3; index++) begin
            checks++;
            if ($isunknown(outputs[index]))
                unknown++;
        end
        if ($isunknown(outputs) && unknown <= SHOWN)
            $display("FAIL %0.3f ns: unit %0d, %s: {sleep,pre,wl_en} %b",
                     $realtime, unit, when, outputs);
    endtask

    // UNITS
    // Each unit is asserted in the high or the low phase, released in the high or the low
    // phase, and has its request unknown or random while held. The first round starts from
    // power-up with every input unknown, the second from wherever random requests left it.
    for (genvar unit = 0; unit < UNITS; unit++) begin : units
        localparam bit  ASSERT_LOW = unit % 2;
        localparam bit  RELEASE_LOW = (unit / 2) % 2;
        localparam bit  REQUEST_RANDOM = (unit / 4) % 2;
        localparam int  HOLD = 1 + unit % 3;    // rising edges under reset

        damrow_ctrl controller (
            .clk(clk), .rst_n(rst_n[unit]), .sleep_req(sleep_req[unit]),
            .sleep(sleep[unit]), .pre(pre[unit]), .wl_en(wl_en[unit])
        );

        int seed = 17 + unit;

        task automatic request_while_held();
            sleep_req[unit] = REQUEST_RANDOM ? 1'($random(seed)) : 1'bx;
        endtask

        initial begin
            for (int round = 0; round < 2; round++) begin
                // Random requests, all samples known, before the second reset
                if (round == 1)
                    repeat (3 + unit) begin
                        @(posedge clk);
                        #0.3 sleep_req[unit] = $random(seed);
                    end

                // Assert
                @(posedge clk);
                #(ASSERT_LOW ? 13.0 : 3.0);
                rst_n[unit] = 1'b0;
                request_while_held();
                #0.5 sample(unit, $sformatf("round %0d, asserted", round));
                repeat (HOLD) begin
                    @(posedge clk);
                    #0.3 request_while_held();
                    #0.7 sample(unit, $sformatf("round %0d, held over a rising edge", round));
                    @(negedge clk);
                    #1 sample(unit, $sformatf("round %0d, held over a falling edge", round));
                end

                // Release, with the request known from here on
                @(posedge clk);
                #(RELEASE_LOW ? 13.0 : 3.0);
                rst_n[unit] = 1'b1;
                sleep_req[unit] = $random(seed);
                #0.5 sample(unit, $sformatf("round %0d, released", round));
                for (int cycle = 0; cycle < AFTER; cycle++) begin
                    @(posedge clk);
                    #0.3 sleep_req[unit] = $random(seed);
                    #0.7 sample(unit, $sformatf("round %0d, rising edge %0d after release", round, cycle + 1));
                    @(negedge clk);
                    #1 sample(unit, $sformatf("round %0d, falling edge %0d after release", round, cycle + 1));
                end
            end
            done[unit] = 1'b1;
        end
    end

    initial begin
        wait (&done);
        $display("ctrl_reset done: %0d checks, %0d failed", checks, unknown);
        $finish;
    end

endmodule
