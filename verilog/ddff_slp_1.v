// ddff_slp_1: rising-edge flip-flop of scstick.
// Written by scstick char from the Liberty of tt_1p20V_25C; delays, setup, hold
// and widths are its entries at CLK and D slew 18.6 ps and 23.4 fF on Q.
// SLEEP_B must be held at 1; the model does not use it.
`timescale 1ns/1ps
`celldefine
module ddff_slp_1 (Q, CLK, D, SLEEP_B);

	output Q;
	input CLK, D, SLEEP_B;
	reg notifier;
	reg IQ;

	always @(posedge CLK)
		IQ <= D;

	buf (Q, IQ);

	specify
		(posedge CLK => (Q : D)) = (0.3299, 0.4486);
		$setuphold (posedge CLK, posedge D, -0.0773, 0.2117, notifier);
		$setuphold (posedge CLK, negedge D, -0.1100, 0.1397, notifier);
		$width (posedge CLK, 0.2021, 0, notifier);
		$width (negedge CLK, 0.3600, 0, notifier);
	endspecify

endmodule
`endcelldefine
