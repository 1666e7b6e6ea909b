// Level-up shifter from VDD to VDDH, Y follows A.
`timescale 1ns/1ps
`celldefine
module LSDIO_X1 (A, Y);

	input A;
	output Y;

	// FUNCTION
	buf (Y, A);

	// TIMING
	specify
		(posedge A => (Y : A)) = (0.0, 0.0);
		(negedge A => (Y : A)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
