// Sleep and wake sequencer for the damrow SRAM macro.
module damrow_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sleep_req,
    output logic sleep,      // supply headers off
    output logic pre,        // forced bitline precharge
    output logic wl_en       // wordline and access enable
);

    // Rising-edge state. One-hot with AWAKE as the all-zero code, so that
    // sleep is the ASLEEP bit itself and needs no decoding.
    typedef enum logic [3:0] {
        AWAKE    = 4'b0000,
        ARMED    = 4'b0001,  // one request cycle seen
        STOPPING = 4'b0010,  // wl_en low from the falling edge
        WAKING   = 4'b0100,  // precharge until the falling edge
        ASLEEP   = 4'b1000
    } state_t;

    (* fsm_encoding = "none" *) state_t state;  // keep the codes: sleep is a flop
    state_t state_next;
    logic   waking;

    // NEXT STATE
    always_comb begin
        state_next = state;
        case (state)
            AWAKE:
                if (sleep_req) state_next = ARMED;
            ARMED:
                if (sleep_req) state_next = STOPPING;
                else           state_next = AWAKE;
            STOPPING:
                if (sleep_req) state_next = ASLEEP;
                else           state_next = WAKING;
            ASLEEP:
                if (!sleep_req) state_next = WAKING;
            // After a reset released while clk is low, a rising edge comes
            // before wl_en has been raised. Hold WAKING so that pre falls
            // only at a falling edge.
            WAKING:
                if (!wl_en)        state_next = WAKING;
                else if (sleep_req) state_next = ARMED;
                else               state_next = AWAKE;
            default:
                state_next = WAKING;
        endcase
    end

    // RISING-EDGE REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= WAKING;
        else
            state <= state_next;
    end

    // FALLING-EDGE REGISTER
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            wl_en <= 1'b0;
        else
            wl_en <= (state == AWAKE) || (state == ARMED) || (state == WAKING);
    end

    // OUTPUTS
    // pre rises at a rising edge and falls at the next falling edge, which
    // no single edge-triggered flop can do. It is the AND of two flops that
    // never switch on the same clock edge, so it cannot glitch, and it is
    // low whenever wl_en is high. Keep this gate intact in synthesis. At the
    // end of a wake pre falls one gate delay after wl_en rises, in the
    // precharge phase, where neither of them moves a wordline.
    assign waking = state[2];
    assign sleep  = state[3];
    assign pre    = waking && !wl_en;

endmodule
