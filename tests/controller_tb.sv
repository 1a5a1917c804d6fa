`timescale 1ns/1ps

module controller_tb;

    localparam real PERIOD = 20.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sleep_req = 1'b0;
    logic sleep, pre, wl_en;

    int checks = 0;
    int failed = 0;

    damrow_ctrl dut (
        .clk(clk), .rst_n(rst_n), .sleep_req(sleep_req),
        .sleep(sleep), .pre(pre), .wl_en(wl_en)
    );

    always #(PERIOD / 2) clk = !clk;

    // OUTPUT CODES {sleep, pre, wl_en}
    localparam logic [2:0] RUN   = 3'b001;
    localparam logic [2:0] HALT  = 3'b000;
    localparam logic [2:0] SLEEP = 3'b100;
    localparam logic [2:0] WAKE  = 3'b010;

    function automatic logic [2:0] outputs();
        return {sleep, pre, wl_en};
    endfunction

    task automatic check(input logic [2:0] expected, input string what);
        checks++;
        if (outputs() !== expected) begin
            failed++;
            $display("FAIL %0.3f ns: %s: {sleep,pre,wl_en} = %b, expected %b",
                     $realtime, what, outputs(), expected);
        end
    endtask

    // One clock cycle n, with req sampled as s(n). The request is set in the
    // low phase before edge n, and the outputs are checked 1 ns after the
    // rising edge n and after the falling edge n+1/2.
    task automatic cycle(input logic req, input logic [2:0] after_rise,
                         input logic [2:0] after_fall, input string what);
        sleep_req = req;
        @(posedge clk);
        #1 check(after_rise, {what, ", after rising edge"});
        @(negedge clk);
        #1 check(after_fall, {what, ", after falling edge"});
    endtask

    // EDGE BOOKKEEPING
    realtime rise_time = -1.0, fall_time = -1.0, reset_time = -1.0;
    always @(posedge clk)  rise_time = $realtime;
    always @(negedge clk)  fall_time = $realtime;
    always @(negedge rst_n) reset_time = $realtime;

    // REFERENCE MODEL
    // Written from the sequence table: it counts request samples while awake
    // and moves the expected outputs at the edges that the table names.
    logic [2:0] model = 3'bxxx;
    int         run_length = 0;
    bit         model_known = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model = WAKE;
            run_length = 0;
            model_known = 1'b1;
        end else begin
            case (model)
                RUN:   run_length = sleep_req ? run_length + 1 : 0;
                HALT:  model = sleep_req ? SLEEP : WAKE;
                SLEEP: model = sleep_req ? SLEEP : WAKE;
                default: ;
            endcase
        end
    end

    always @(negedge clk) begin
        if (rst_n) begin
            if (model == WAKE) begin
                model = RUN;
                run_length = 0;
            end else if (model == RUN && run_length >= 2) begin
                model = HALT;
            end
        end
    end

    // EVERY-EDGE CHECKS
    // Sampled 10 ps after each edge, when the zero-delay logic has settled.
    task automatic edge_checks(input string edge_name);
        if (model_known) begin
            checks++;
            if ((^outputs()) === 1'bx) begin
                failed++;
                $display("FAIL %0.3f ns: output unknown after %s edge: %b",
                         $realtime, edge_name, outputs());
            end
            checks++;
            if (wl_en === 1'b1 && (pre !== 1'b0 || sleep !== 1'b0)) begin
                failed++;
                $display("FAIL %0.3f ns: wl_en high with sleep=%b pre=%b",
                         $realtime, sleep, pre);
            end
            checks++;
            if (outputs() !== model) begin
                failed++;
                $display("FAIL %0.3f ns: after %s edge %b, model %b",
                         $realtime, edge_name, outputs(), model);
            end
        end
    endtask

    always @(posedge clk) #0.01 edge_checks("rising");
    always @(negedge clk) #0.01 edge_checks("falling");

    // CHANGE TIMING
    // Any output change must sit exactly on a clock edge or on the assertion
    // of rst_n. The direction of every change is checked against the edge.
    logic [2:0] last_outputs = 3'bxxx;
    always @(sleep, pre, wl_en) begin
        #0.001;
        if (model_known && outputs() !== last_outputs) begin
            realtime changed_at;
            changed_at = $realtime - 0.001;
            checks++;
            if (changed_at == reset_time) begin
                if (outputs() !== WAKE) begin
                    failed++;
                    $display("FAIL %0.3f ns: reset gave %b", changed_at, outputs());
                end
            end else if (changed_at == rise_time) begin
                if (!((last_outputs == HALT && outputs() == SLEEP) ||
                      (last_outputs == HALT && outputs() == WAKE) ||
                      (last_outputs == SLEEP && outputs() == WAKE))) begin
                    failed++;
                    $display("FAIL %0.3f ns: %b -> %b at a rising edge",
                             changed_at, last_outputs, outputs());
                end
            end else if (changed_at == fall_time) begin
                if (!((last_outputs == RUN && outputs() == HALT) ||
                      (last_outputs == WAKE && outputs() == RUN))) begin
                    failed++;
                    $display("FAIL %0.3f ns: %b -> %b at a falling edge",
                             changed_at, last_outputs, outputs());
                end
            end else begin
                failed++;
                $display("FAIL %0.3f ns: output change off any edge: %b -> %b",
                         changed_at, last_outputs, outputs());
            end
        end
        last_outputs = outputs();
    end

    // SEQUENCE
    int    seed = 1;
    int    step_ps;
    longint now_ps;

    initial begin
        // Reset in the low phase, held over two rising edges.
        #3 rst_n = 1'b0;
        #0.5 check(WAKE, "right after reset");
        repeat (2) @(posedge clk);
        #1 check(WAKE, "reset held over a rising edge");

        // Release in the low phase. The rising edge that follows must not
        // move the outputs, and the falling edge after it wakes the macro.
        @(negedge clk);
        #4 rst_n = 1'b1;
        #1 check(WAKE, "right after release in the low phase");
        cycle(1'b0, WAKE, RUN, "first cycle after release");
        cycle(1'b0, RUN, RUN, "awake");
        cycle(1'b0, RUN, RUN, "awake");

        // Sleep and wake: request over five samples, j to j+4.
        cycle(1'b1, RUN, RUN, "sleep, s(j)");
        cycle(1'b1, RUN, HALT, "sleep, s(j+1)");
        cycle(1'b1, SLEEP, SLEEP, "sleep, s(j+2)");
        cycle(1'b1, SLEEP, SLEEP, "sleep, s(j+3)");
        cycle(1'b1, SLEEP, SLEEP, "sleep, s(j+4)");
        cycle(1'b0, WAKE, RUN, "wake, s(k)");
        cycle(1'b0, RUN, RUN, "awake after wake");

        // One-cycle request: cancelled, no output moves.
        cycle(1'b1, RUN, RUN, "one-cycle request, s(j)");
        cycle(1'b0, RUN, RUN, "one-cycle request, s(j+1)");
        cycle(1'b0, RUN, RUN, "one-cycle request, after");

        // Two-cycle request: j+2 acts as k of the wake row.
        cycle(1'b1, RUN, RUN, "two-cycle request, s(j)");
        cycle(1'b1, RUN, HALT, "two-cycle request, s(j+1)");
        cycle(1'b0, WAKE, RUN, "two-cycle request, s(j+2)");
        cycle(1'b0, RUN, RUN, "two-cycle request, after");

        // Three-cycle request: asleep for one cycle.
        cycle(1'b1, RUN, RUN, "three-cycle request, s(j)");
        cycle(1'b1, RUN, HALT, "three-cycle request, s(j+1)");
        cycle(1'b1, SLEEP, SLEEP, "three-cycle request, s(j+2)");
        cycle(1'b0, WAKE, RUN, "three-cycle request, s(j+3)");

        // A new request sampled at k+1, right after a wake.
        cycle(1'b1, RUN, RUN, "request at k+1, s(j)");
        cycle(1'b1, RUN, HALT, "request at k+1, s(j+1)");
        cycle(1'b1, SLEEP, SLEEP, "request at k+1, s(j+2)");

        // Reset during sleep, released in the high phase.
        @(posedge clk);
        #3 rst_n = 1'b0;
        #0.5 check(WAKE, "reset during sleep");
        @(posedge clk);
        #2 rst_n = 1'b1;
        #1 check(WAKE, "release in the high phase");
        @(negedge clk);
        #1 check(RUN, "falling edge after release");

        // Reset while stopping (wl_en low, sleep not yet high).
        cycle(1'b1, RUN, RUN, "reset while stopping, s(j)");
        cycle(1'b1, RUN, HALT, "reset while stopping, s(j+1)");
        #2 rst_n = 1'b0;
        #0.5 check(WAKE, "reset while stopping");
        #2 rst_n = 1'b1;
        cycle(1'b1, WAKE, RUN, "released while stopping");
        cycle(1'b0, RUN, RUN, "after release while stopping");

        // Request changing at arbitrary times, never on an edge. Only the
        // model and the every-edge checks judge this part.
        repeat (4000) begin
            now_ps = longint'($realtime * 1000.0 + 0.5);
            step_ps = 13 + $unsigned($random(seed)) % 30000;
            if ((now_ps + step_ps) % 10000 == 0)
                step_ps += 7;
            #(step_ps / 1000.0) sleep_req = !sleep_req;
        end
        sleep_req = 1'b0;
        repeat (4) @(posedge clk);
        #1 check(RUN, "awake after the random part");

        $display("controller checks run: %0d", checks);
        $display("controller checks: %0d failed", failed);
        $finish;
    end

endmodule
