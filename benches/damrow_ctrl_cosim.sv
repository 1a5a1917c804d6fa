// ngspice d_cosim top of the sleep controller, starting in reset.
`timescale 1ps/1ps

module damrow_ctrl_cosim (
    input  wire [2:0] ctrl_in,   // {clk, rst_n, sleep_req}
    output wire [2:0] ctrl_out   // {sleep, pre_n, wl_en}
);

    wire sleep, pre, wl_en;

    damrow_ctrl ctrl (
        .clk(ctrl_in[2]), .rst_n(ctrl_in[1]), .sleep_req(ctrl_in[0]),
        .sleep(sleep), .pre(pre), .wl_en(wl_en)
    );

    // d_cosim holds every output bit at 0 through the operating point and
    // until the first change from the simulation. pre is sent inverted, and
    // inverted back on the SPICE side, so that all zeros is the reset state.
    assign ctrl_out = {sleep, !pre, wl_en};

    // Whether rst_n shows an edge at time 0 depends on the order in which
    // d_cosim writes the inputs, so the reset state is forced for 1 ps.
    initial begin
        force ctrl.state = ctrl.WAKING;
        force ctrl.wl_en = 1'b0;
        #1;
        release ctrl.state;
        release ctrl.wl_en;
    end

endmodule
