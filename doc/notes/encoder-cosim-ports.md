# Encoder through d_cosim read only zeros

**Failure.** With one 33-bit input vector on the d_cosim wrapper, every code came out 0.

**Cause.** ngspice's Icarus bridge keeps each Verilog port in one 32-bit word. The clock landed on bit 32 and was lost.

**Fix.** The wrapper has two input ports, control (clk, rst_n) and decisions (therm 0 to 15, then tc 0 to 14), with ascending ranges, so node i of the deck's list is bit i of the port. The deck still gives one 33-node input list and one 5-node output list.
