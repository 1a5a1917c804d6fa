`timescale 1ns/1ps

module ctrl_bench;

    localparam real PERIOD = 20.0;
    localparam real LAUNCH = 0.3;       // clock to Q of the microcontroller's flops
    localparam real SETTLE = 1.0;       // output checks after each edge
    localparam real SAMPLE = 18.0;      // Q and array checks, before the next rising edge
    localparam int  CYCLES = 4000;
    localparam int  SHOWN = 20;         // failures printed in full
    localparam int  SEED = 7;

    // PINS
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        sleep_req = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] data = '0;
    logic        sleep, pre, wl_en;
    logic [15:0] q;

    damrow_ctrl controller (
        .clk(clk), .rst_n(rst_n), .sleep_req(sleep_req),
        .sleep(sleep), .pre(pre), .wl_en(wl_en)
    );

    damrow macro (
        .CLK(clk), .CE(ce), .WE(we), .A(address), .D(data), .Q(q),
        .SLEEP(sleep), .PRE(pre), .WL_EN(wl_en)
    );

    always #(PERIOD / 2) clk = !clk;

    // FAILURES
    typedef enum {OUTPUTS, OVERLAP, READ, ARRAY, COVERAGE} kind_t;

    int checks = 0;
    int failures = 0;
    int failed_by_kind [5];

    task automatic fail(input kind_t kind, input string detail);
        failures++;
        failed_by_kind[kind]++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns: %s: %s", $realtime, kind.name(), detail);
    endtask

    // EVENT TABLE
    // The expected controller outputs, moved at the edges that the table names. STOP is the
    // half cycle from the second request sample (j+1) to the falling edge that drops wl_en.
    typedef enum {RUN, STOP, HALT, ASLEEP, WAKE} phase_t;

    phase_t phase = WAKE;
    bit     table_known = 1'b0;     // from the first reset on
    int     requests = 0;           // request samples since the last wake

    function automatic logic [2:0] expected();    // {sleep, pre, wl_en}
        case (phase)
            RUN, STOP: return 3'b001;
            HALT:      return 3'b000;
            ASLEEP:    return 3'b100;
            default:   return 3'b010;
        endcase
    endfunction

    // What each rising edge was in the table, for the coverage of launches
    typedef enum {PLAIN, AT_J, AT_J1, IN_SLEEP, AT_K, CANCELLED, IN_RESET} tag_t;

    tag_t tags [3] = '{PLAIN, PLAIN, PLAIN};    // this edge, the edge before, two edges before

    // SCOREBOARD
    // A reset of the controller leaves the macro's array and Q alone, as the model and the
    // macro do, so the expected words and Q are kept through it. Words never written read X
    // in the model, and their reads are not compared.
    logic [15:0] words [16];
    bit          written [16];
    logic [15:0] expected_q = '0;
    bit          q_known = 1'b0;
    string       q_source = "power-up";
    int          edge_count = 0;

    // COVERAGE
    int served [7];                 // accesses expected served, by the tag of their launch edge
    int dropped [7];                // and expected dropped
    int served_at_k1 = 0;
    int requests_at_k1 = 0;
    int reads_compared = 0;
    int one_sample_requests = 0;
    int two_sample_requests = 0;
    int sleeps = 0;
    int resets_awake = 0;
    int resets_asleep = 0;

    // RISING EDGE
    // The access launched at the edge before is performed here if wl_en, as the table gives
    // it, is high; then the table moves on the request sampled at this edge.
    always @(posedge clk) begin : rising
        bit performed;

        edge_count++;
        tags[2] = tags[1];
        tags[1] = tags[0];
        performed = table_known && (phase == RUN || phase == STOP);

        if (ce === 1'b1) begin
            if (performed) begin
                served[tags[1]]++;
                if (tags[2] == AT_K)
                    served_at_k1++;
            end else begin
                dropped[tags[1]]++;
            end
        end

        if (performed && ce === 1'b1) begin
            if (we === 1'b1) begin
                words[address] = data;
                written[address] = 1'b1;
            end else begin
                expected_q = words[address];
                q_known = written[address];
                q_source = $sformatf("read of word %0d performed at edge %0d", address, edge_count);
                if (q_known)
                    reads_compared++;
            end
        end

        tags[0] = PLAIN;
        if (!table_known || rst_n !== 1'b1) begin
            tags[0] = IN_RESET;
        end else begin
            case (phase)
                RUN:
                    if (sleep_req) begin
                        requests++;
                        tags[0] = requests == 1 ? AT_J : AT_J1;
                        if (tags[1] == AT_K)
                            requests_at_k1++;
                        if (requests == 2)
                            phase = STOP;
                    end else begin
                        if (requests == 1) begin
                            tags[0] = CANCELLED;
                            one_sample_requests++;
                        end
                        requests = 0;
                    end
                HALT, ASLEEP:
                    if (sleep_req) begin
                        tags[0] = IN_SLEEP;
                        if (phase == HALT) begin
                            sleeps++;
                            expected_q = '0;
                            q_known = 1'b1;
                            q_source = $sformatf("sleep from edge %0d", edge_count);
                        end
                        phase = ASLEEP;
                    end else begin
                        tags[0] = AT_K;
                        if (phase == HALT)
                            two_sample_requests++;
                        // The SR latches come up with VDDP in either state, so Q is not
                        // compared from a wake out of sleep to the next read.
                        if (phase == ASLEEP) begin
                            q_known = 1'b0;
                            q_source = $sformatf("wake at edge %0d", edge_count);
                        end
                        phase = WAKE;
                    end
                // Only after a reset released in the low phase
                WAKE:
                    tags[0] = IN_RESET;
                default: ;
            endcase
        end
    end

    // FALLING EDGE
    always @(negedge clk) begin
        if (table_known && rst_n === 1'b1) begin
            if (phase == STOP) begin
                phase = HALT;
            end else if (phase == WAKE) begin
                phase = RUN;
                requests = 0;
            end
        end
    end

    // RESET
    always @(negedge rst_n) begin
        if (table_known) begin
            if (phase == ASLEEP) begin
                resets_asleep++;
                q_known = 1'b0;
                q_source = "reset in sleep";
            end else
                resets_awake++;
        end
        phase = WAKE;
        requests = 0;
        table_known = 1'b1;
    end

    // CONTROLLER OUTPUTS
    task automatic check_outputs(input string where);
        if (table_known) begin
            checks++;
            if ({sleep, pre, wl_en} !== expected())
                fail(OUTPUTS, $sformatf("%s, {sleep,pre,wl_en} %b, expected %b",
                                        where, {sleep, pre, wl_en}, expected()));
        end
    endtask

    always @(posedge clk) #(SETTLE) check_outputs($sformatf("after edge %0d", edge_count));
    always @(negedge clk) #(SETTLE) check_outputs($sformatf("after edge %0d.5", edge_count));

    // pre falls one gate delay after wl_en rises, inside one time step here, so both are
    // checked 1 ps after either moves.
    always @(pre, wl_en) begin
        #0.001;
        checks++;
        if (pre === 1'b1 && wl_en === 1'b1)
            fail(OVERLAP, $sformatf("pre and wl_en both high after edge %0d", edge_count));
    end

    // Q AND ARRAY
    // Each mismatch is counted once: the scoreboard then takes the model's value.
    always @(posedge clk) begin : sample
        string state;

        #(SAMPLE);
        if (table_known) begin
            checks++;
            if (q_known && q !== expected_q) begin
                state = "";
                if (phase == ASLEEP)
                    state = " in sleep";
                fail(READ, $sformatf("Q %h before edge %0d%s, expected %h after the %s",
                                     q, edge_count + 1, state, expected_q, q_source));
                expected_q = q;
            end
            for (int word = 0; word < 16; word++) begin
                checks++;
                if (written[word] ? macro.memory[word] !== words[word]
                                  : macro.memory[word] !== 16'hxxxx) begin
                    fail(ARRAY, $sformatf("word %0d holds %h before edge %0d, expected %h",
                                          word, macro.memory[word], edge_count + 1,
                                          written[word] ? words[word] : 16'hxxxx));
                    words[word] = macro.memory[word];
                    written[word] = 1'b1;
                end
            end
        end
    end

    // STIMULUS
    int seed = SEED;
    int request_left = 0;           // request samples still to launch
    int gap_left = 40;              // low samples before the next request; the first fill the array
    int reset_left = -1;            // cycles until the release, -1 out of reset

    function automatic int pick(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // A time within the cycle, from its rising edge, more than 2 ns from every edge and off
    // the check times
    function automatic real offset();
        int slot;
        slot = pick(12);
        return slot < 6 ? 2.25 + slot : 12.25 + (slot - 6);
    endfunction

    task automatic covered(input bit ok, input string what);
        checks++;
        if (!ok)
            fail(COVERAGE, what);
    endtask

    initial begin
        for (int word = 0; word < 16; word++) begin
            words[word] = 'x;
            written[word] = 1'b0;
        end

        // Power-up reset, released in the low phase
        #3 rst_n = 1'b0;
        @(posedge clk);
        #13 rst_n = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #(LAUNCH);

            ce = pick(10) < 7;
            we = pick(2);
            address = pick(16);
            data = $random(seed);

            // Requests of one, two and 3 to 14 samples, one to eight low samples apart
            if (request_left > 0) begin
                sleep_req = 1'b1;
                request_left--;
            end else if (gap_left > 0) begin
                sleep_req = 1'b0;
                gap_left--;
            end else begin
                case (pick(4))
                    0:       request_left = 1;
                    1:       request_left = 2;
                    default: request_left = 3 + pick(12);
                endcase
                gap_left = 1 + pick(8);
                sleep_req = 1'b1;
                request_left--;
            end

            // Resets held over one to three rising edges, more often asleep. A pulse inside a
            // high phase while asleep leaves the precharge only the time to the falling edge,
            // which can be less than the model's ramp (4.5 ns), and the model then spoils the
            // first access.
            if (reset_left == 0) begin
                #(offset() - LAUNCH) rst_n = 1'b1;
                reset_left = -1;
            end else if (reset_left > 0) begin
                reset_left--;
            end else if (pick(200) == 0 || (phase == ASLEEP && pick(25) == 0)) begin
                #(offset() - LAUNCH) rst_n = 1'b0;
                reset_left = pick(3);
            end
        end

        // Drain
        @(posedge clk);
        #(LAUNCH);
        sleep_req = 1'b0;
        ce = 1'b0;
        if (reset_left >= 0)
            #2.0 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #(SAMPLE + 1.0);

        // COVERAGE
        covered(served[AT_J] > 0, "no access launched at j");
        covered(dropped[AT_J1] > 0, "no access launched at j+1 of a request that went on");
        covered(dropped[IN_SLEEP] > 0, "no access launched in sleep");
        covered(served[AT_K] > 0, "no access launched at k");
        covered(served_at_k1 > 0, "no access launched at k+1");
        covered(served[CANCELLED] > 0, "no access launched after a one-sample request");
        covered(one_sample_requests > 0, "no one-sample request");
        covered(two_sample_requests > 0, "no two-sample request");
        covered(requests_at_k1 > 0, "no request sampled at k+1");
        covered(sleeps > 0, "no sleep");
        covered(resets_awake > 0, "no reset while awake");
        covered(resets_asleep > 0, "no reset while asleep");
        covered(reads_compared > 100, $sformatf("only %0d reads compared", reads_compared));

        $display("cycles: %0d", edge_count);
        $display("launches served at j %0d, k %0d, k+1 %0d, after a one-sample request %0d",
                 served[AT_J], served[AT_K], served_at_k1, served[CANCELLED]);
        $display("launches dropped at j+1 %0d, in sleep %0d, in reset %0d",
                 dropped[AT_J1], dropped[IN_SLEEP], dropped[IN_RESET]);
        $display("requests: %0d of one sample, %0d of two, %0d sampled at k+1, %0d sleeps",
                 one_sample_requests, two_sample_requests, requests_at_k1, sleeps);
        $display("resets: %0d awake, %0d asleep", resets_awake, resets_asleep);
        $display("reads compared: %0d", reads_compared);
        for (kind_t kind = kind.first(); ; kind = kind.next()) begin
            $display("failed %s checks: %0d", kind.name(), failed_by_kind[kind]);
            if (kind == kind.last())
                break;
        end
        $display("ctrl_bench done: %0d checks, %0d failed", checks, failures);
        $finish;
    end

endmodule
