// ---------------------------------------------------------------------------
// tb_scstick_block.v      count up and down through all eight states
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_scstick_block;

    localparam real PERIOD = 10.0;

    reg        clk = 1'b0;
    reg        up = 1'b1;
    reg        clear_b = 1'b0;
    reg        sleep_b = 1'b1;
    wire [3:0] q;

    reg [3:0]  expected [0:7];
    integer    step;
    integer    errors = 0;

    scstick_block dut (.CLK(clk), .UP(up), .CLEAR_B(clear_b), .SLEEP_B(sleep_b), .Q(q));

    always #(PERIOD / 2) clk = ~clk;

    // Q is read in the middle of the CLK low phase, after every delay
    task check(input [3:0] want, input [8*8-1:0] label);
        begin
            @(posedge clk);
            #(PERIOD * 0.75);
            if (q !== want) begin
                $display("FAIL %0s: Q = %b, expected %b", label, q, want);
                errors = errors + 1;
            end
        end
    endtask

    initial begin
        expected[0] = 4'b0000; expected[1] = 4'b0001; expected[2] = 4'b0011; expected[3] = 4'b0111;
        expected[4] = 4'b1111; expected[5] = 4'b1110; expected[6] = 4'b1100; expected[7] = 4'b1000;

        // clear
        #(PERIOD * 0.25);
        check(4'b0000, "clear");
        check(4'b0000, "clear");
        clear_b = 1'b1;

        // up through the eight states and back to 0000
        for (step = 1; step <= 8; step = step + 1)
            check(expected[step % 8], "up");

        // down through the eight states and back to 0000
        up = 1'b0;
        for (step = 7; step >= 0; step = step - 1)
            check(expected[step], "down");

        if (errors == 0)
            $display("PASS: 16 counts up and down");
        else
            $fatal(1, "%0d counts wrong", errors);
        $finish;
    end

endmodule
