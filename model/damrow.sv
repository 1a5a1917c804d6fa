// Real-number model of the damrow SRAM macro: pins, cycle behaviour, access, wake-up and sleep leakage.
`timescale 1ns/1ps

module damrow (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        SLEEP,
    input  logic        PRE,
    input  logic        WL_EN
);

    parameter bit  CLAMP = 1'b1;       // 0: the array's supply is cut in sleep with no clamp
    parameter real CLOCK_NS = 20.0;    // clock period for the printed wake-up time
    parameter int  WORDS = 16;
    parameter int  CELLS = 256;

    // BLOCK FIGURES
    // Defaults are the tt figures of the model bench. A run at another corner
    // reads its own with +damrow_parameters=FILE, one "name value" a line.
    real t_clk_wl_ns      = 0.848;   // CLK pin to the selected WL, decoder with wire loads
    real t_wl_sae_ns      = 0.264;   // WL to SAE, sense-enable delay
    real t_sae_q_ns       = 0.433;   // SAE to Q, the drawn column's sense amplifier and Q load
    real t_header_ns      = 0.214;   // SLEEP pin to the header gates
    real t_vddp_ns        = 1.887;   // header gates to VDDP at 95% of VDD
    real t_precharge_ns   = 0.059;   // VDDP to the bitlines at 95% of VDD
    real v_retention_v    = 0.702;   // VDDA held by the clamp in sleep
    real i_cell_na        = 0.0098;  // one cell's leakage at v_retention_v
    real i_header_off_na  = 0.313;   // HP off, VDDP collapsed
    real i_always_on_na   = 0.079;   // SLEEP buffer and WL clamp driver in sleep

    // EQUATIONS
    real t_access_ns;
    real t_ramp_ns;
    real t_wake_ns;
    real i_sleep_na;

    function automatic void derive();
        t_access_ns = t_clk_wl_ns + t_wl_sae_ns + t_sae_q_ns;
        t_ramp_ns   = t_header_ns + t_vddp_ns + t_precharge_ns;
        t_wake_ns   = CLOCK_NS + t_access_ns;
        i_sleep_na  = CELLS * i_cell_na + i_header_off_na + i_always_on_na;
    endfunction

    // PARAMETER FILE
    task automatic load(input string path);
        int    file;
        int    fields;
        int    count;
        string line;
        string name;
        real   value;
        bit [9:0] seen;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "damrow model: cannot open parameter file %s", path);
        count = 0;
        seen = '0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "damrow model: %s: no number in line '%s'", path, line);
            if (name == "t_clk_wl_ns") begin t_clk_wl_ns = value; seen[0] = 1'b1; end
            else if (name == "t_wl_sae_ns") begin t_wl_sae_ns = value; seen[1] = 1'b1; end
            else if (name == "t_sae_q_ns") begin t_sae_q_ns = value; seen[2] = 1'b1; end
            else if (name == "t_header_ns") begin t_header_ns = value; seen[3] = 1'b1; end
            else if (name == "t_vddp_ns") begin t_vddp_ns = value; seen[4] = 1'b1; end
            else if (name == "t_precharge_ns") begin t_precharge_ns = value; seen[5] = 1'b1; end
            else if (name == "v_retention_v") begin v_retention_v = value; seen[6] = 1'b1; end
            else if (name == "i_cell_na") begin i_cell_na = value; seen[7] = 1'b1; end
            else if (name == "i_header_off_na") begin i_header_off_na = value; seen[8] = 1'b1; end
            else if (name == "i_always_on_na") begin i_always_on_na = value; seen[9] = 1'b1; end
            else $fatal(1, "damrow model: %s: unknown parameter %s", path, name);
            if (value < 0.0)
                $fatal(1, "damrow model: %s: %s is negative", path, name);
            count++;
        end
        $fclose(file);
        if (seen != '1 || count != 10)
            $fatal(1, "damrow model: %s holds %0d of the 10 parameters in %0d lines", path, $countones(seen), count);
    endtask

    string parameter_file;

    initial begin
        if ($value$plusargs("damrow_parameters=%s", parameter_file))
            load(parameter_file);
        derive();
        $display("damrow model: access_ns = %.4f", t_access_ns);
        $display("damrow model: wake_ns = %.4f", t_wake_ns);
        $display("damrow model: ramp_ns = %.4f", t_ramp_ns);
        $display("damrow model: sleep_leakage_na = %.2f", i_sleep_na);
    end

    // ARRAY AND STATE
    logic [15:0] memory [WORDS];
    real         vdda;              // array rail, V
    real         wake_time;         // SLEEP fall, ns
    bit          waking;            // between a wake and the first access
    bit          bitlines_low;      // precharge released before the ramp was done

    initial begin
        for (int word = 0; word < WORDS; word++)
            memory[word] = 'x;
        Q = '0;
        vdda = 0.0;
        waking = 1'b0;
        bitlines_low = 1'b0;
    end

    // SLEEP AND WAKE
    always @(posedge SLEEP) begin
        Q <= '0;
        vdda = CLAMP ? v_retention_v : 0.0;
        if (vdda <= 0.0)
            for (int word = 0; word < WORDS; word++)
                memory[word] = 'x;
    end

    // The SR latches come up with VDDP in either state, so Q is unknown from
    // the wake until the first read.
    always @(negedge SLEEP) begin
        Q <= 'x;
        wake_time = $realtime;
        waking = 1'b1;
        bitlines_low = 1'b0;
    end

    // The forced precharge holds the bitlines while PRE is high. Released
    // before the headers, VDDP and the bitlines have come up, it leaves the
    // bitlines low, and the first access reads or writes garbage.
    always @(negedge PRE)
        if (waking && !SLEEP && $realtime < wake_time + t_ramp_ns)
            bitlines_low = 1'b1;

    // ACCESS
    // CE and WE registers are held clear while WL_EN is low, so the access
    // happens only when WL_EN is high at the rising edge.
    always @(posedge CLK) begin : access
        logic [3:0]  address;
        logic [15:0] data;
        logic        write;
        logic        bad;

        if (SLEEP === 1'b0 && WL_EN === 1'b1 && CE !== 1'b0) begin
            address = A;
            data = D;
            write = WE;
            bad = CE !== 1'b1 || $isunknown(WE) || $isunknown(address) || PRE !== 1'b0
                  || bitlines_low || (waking && $realtime < wake_time + t_ramp_ns);
            waking = 1'b0;
            bitlines_low = 1'b0;

            if (write === 1'b1 || (bad && write !== 1'b0)) begin
                if ($isunknown(address))
                    for (int word = 0; word < WORDS; word++)
                        memory[word] = 'x;
                else
                    memory[address] = bad ? 'x : data;
            end
            if (write !== 1'b1)
                Q <= #(t_access_ns) (bad || $isunknown(address)) ? 'x : memory[address];
        end
    end

endmodule
