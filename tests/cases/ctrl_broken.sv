module ctrl_broken;
    initial begin
        $display("ctrl_broken done: 1 checks, 0 failed")
        $finish;
    end
endmodule
