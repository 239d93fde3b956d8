// ddff_1: rising-edge flip-flop of scstick.
// Written by scstick char from the Liberty of tt_1p20V_25C; delays, setup, hold
// and widths are its entries at CLK and D slew 18.6 ps and 23.4 fF on Q.
`timescale 1ns/1ps
`celldefine
module ddff_1 (Q, CLK, D);

	output Q;
	input CLK, D;
	reg notifier;
	reg IQ;

	always @(posedge CLK)
		IQ <= D;

	buf (Q, IQ);

	specify
		(posedge CLK => (Q : D)) = (0.3222, 0.3796);
		$setuphold (posedge CLK, posedge D, -0.0730, 0.1567, notifier);
		$setuphold (posedge CLK, negedge D, -0.0943, 0.1336, notifier);
		$width (posedge CLK, 0.1449, 0, notifier);
		$width (negedge CLK, 0.3431, 0, notifier);
	endspecify

endmodule
`endcelldefine
