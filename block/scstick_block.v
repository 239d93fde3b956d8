// ---------------------------------------------------------------------------
// scstick_block.v      Johnson up/down counter on scstick registers
// ---------------------------------------------------------------------------

// The 4-bit Johnson up/down counter of "Design of Low Power Dual Dynamic Node
// Flip-Flop Using Sleep Transistor with NMOS", section 5. The registers have no
// reset, so CLEAR_B low loads 0000 at the next rising edge. Each scstick cell
// holds one bit.

module scstick_block (
    input  wire       CLK,
    input  wire       UP,
    input  wire       CLEAR_B,
    input  wire       SLEEP_B,
    output wire [3:0] Q
);

    wire [3:0] next;

    // up: 0000 0001 0011 0111 1111 1110 1100 1000; down: the reverse
    assign next[0] = CLEAR_B & (UP ? ~Q[3] : Q[1]);
    assign next[1] = CLEAR_B & (UP ?  Q[0] : Q[2]);
    assign next[2] = CLEAR_B & (UP ?  Q[1] : Q[3]);
    assign next[3] = CLEAR_B & (UP ?  Q[2] : ~Q[0]);

    ddff_1 bit0 (.Q(Q[0]), .CLK(CLK), .D(next[0]));
    ddff_1 bit1 (.Q(Q[1]), .CLK(CLK), .D(next[1]));
    dice_ddff_1 bit2 (.Q(Q[2]), .CLK(CLK), .D(next[2]));
    ddff_slp_1 bit3 (.Q(Q[3]), .CLK(CLK), .D(next[3]), .SLEEP_B(SLEEP_B));

endmodule
