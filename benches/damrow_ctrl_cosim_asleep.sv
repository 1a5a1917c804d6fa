// ngspice d_cosim top of the sleep controller, starting asleep.
`timescale 1ps/1ps

module damrow_ctrl_cosim_asleep (
    input  wire [2:0] ctrl_in,   // {clk, rst_n, sleep_req}
    output wire [2:0] ctrl_out   // {sleep_n, pre, wl_en}
);

    wire sleep, pre, wl_en;

    damrow_ctrl ctrl (
        .clk(ctrl_in[2]), .rst_n(ctrl_in[1]), .sleep_req(ctrl_in[0]),
        .sleep(sleep), .pre(pre), .wl_en(wl_en)
    );

    // d_cosim holds every output bit at 0 through the operating point and
    // until the first change from the simulation. sleep is sent inverted,
    // and inverted back on the SPICE side, so that all zeros is the asleep
    // state.
    assign ctrl_out = {!sleep, pre, wl_en};

    // Start asleep. The registers keep the forced values after the release,
    // and the controller then runs from them. rst_n must be high from time 0.
    initial begin
        force ctrl.state = ctrl.ASLEEP;
        force ctrl.wl_en = 1'b0;
        #1;
        release ctrl.state;
        release ctrl.wl_en;
    end

endmodule
