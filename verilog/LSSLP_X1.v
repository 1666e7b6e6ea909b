// Level-up shifter from VDD to VDDH with sleep, Y follows A while SLEEP_N is high and floats while it is low.
`timescale 1ns/1ps
`celldefine
module LSSLP_X1 (A, SLEEP_N, Y);

	input A;
	input SLEEP_N;
	output Y;

	// FUNCTION
	bufif1 (Y, A, SLEEP_N);

	// TIMING
	specify
		(posedge A => (Y : A)) = (0.0, 0.0);
		(negedge A => (Y : A)) = (0.0, 0.0);
		(SLEEP_N => Y) = (0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
	endspecify

endmodule
`endcelldefine
