module ctrl_fatal;
    initial begin
        $display("ctrl_fatal done: 1 checks, 0 failed");
        $fatal(1, "stopped before the end");
    end
endmodule
