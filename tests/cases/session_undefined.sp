Resistor with an undefined parameter
* ============================================================================
* session_undefined.sp
* Netlist that ngspice refuses to parse
* ============================================================================
vin  in   0    dc 1
r1   in   0    {rload}
.end
