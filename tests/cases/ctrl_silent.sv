module ctrl_silent;
    initial begin
        $display("cycles: 10");
        $finish;
    end
endmodule
