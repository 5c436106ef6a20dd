LATIF encoder gate netlist on transistors at tt
* ============================================================================
* encoder_gates.sp
* Synthesised encoder netlist on kit transistors
* ============================================================================
* Needs a .spiceinit in the working directory that loads the kit's OSDI
* models.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/encoder/latif_encoder.spice

.temp 27
.options reltol=1e-4 method=gear

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------

vdd vdd 0 1.2
vss vss 0 0

* CLK rises at 50 ns and every 100 ns after, rst_n is released at 110 ns
vclk clk_src 0 pulse(0 1.2 50n 1n 1n 49n 100n)
vrst rst_src 0 pwl(0 0 110n 0 111n 1.2)
xclk clk   clk_src vdd vss sg13g2_buf_2
xrst rst_n rst_src vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------
* Each cycle's inputs arrive 5 ns after the falling clock edge. Edges that
* coincide with the clock's have stopped this deck with a too small timestep.
*
* Cycle   therm   tc      code
* 0       FFFF    7FFF    0 (reset)
* 1       0001    0000    1
* 2       7FFF    7FFF    30
* 3       0002    0001    2

vwave_a wave_a 0 pwl(0 1.2 305n 1.2 306n 0)
vwave_b wave_b 0 pwl(0 1.2 105n 1.2 106n 0 205n 0 206n 1.2)
vwave_c wave_c 0 pwl(0 1.2 105n 1.2 106n 0 205n 0 206n 1.2 305n 1.2 306n 0)
vwave_e wave_e 0 pwl(0 1.2 105n 1.2 106n 0)

* One kit buffer drives each group of identical inputs
xth0  th0  wave_a vdd vss sg13g2_buf_2
xth1  th1  wave_b vdd vss sg13g2_buf_2
xth2  th2  wave_c vdd vss sg13g2_buf_2
xth9  th9  wave_c vdd vss sg13g2_buf_2
xth15 th15 wave_e vdd vss sg13g2_buf_2
xtc0  tc0  wave_b vdd vss sg13g2_buf_2
xtc1  tc1  wave_c vdd vss sg13g2_buf_2
xtc9  tc9  wave_c vdd vss sg13g2_buf_2

* ----------------------------------------------------------------------------
* Encoder and loads
* ----------------------------------------------------------------------------

xencoder clk rst_n
+ th15 th9 th9 th9 th9 th9 th9 th2 th2 th2 th2 th2 th2 th2 th1 th0
+ tc9 tc9 tc9 tc9 tc9 tc9 tc1 tc1 tc1 tc1 tc1 tc1 tc1 tc1 tc0
+ code4 code3 code2 code1 code0 vdd vss latif_encoder_gates

xload0 load0 code0 vdd vss sg13g2_inv_1
xload1 load1 code1 vdd vss sg13g2_inv_1
xload2 load2 code2 vdd vss sg13g2_inv_1
xload3 load3 code3 vdd vss sg13g2_inv_1
xload4 load4 code4 vdd vss sg13g2_inv_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save code0 code1 code2 code3 code4
tran 10n 400n
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)) / 1.2
meas tran code_40n  find code at=40n
meas tran code_90n  find code at=90n
meas tran code_190n find code at=190n
meas tran code_290n find code at=290n
meas tran code_390n find code at=390n
.endc

.end
