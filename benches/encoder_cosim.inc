* ============================================================================
* encoder_cosim.inc   Encoder on Icarus through d_cosim, for the converter decks
* ============================================================================

* Bridges
* Thresholds at half the supply. An unknown code bit reads 64, so the code
* it belongs to is off by more than 32 LSB and counts as a full error.
Vrst rsta 0 pwl(0 0 {per/4} 0 {per/4+1n} {vdd})
Aclk [ckreg rsta] [dclk drst] bridge_in
Ath [th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15] [dth0 dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 dth12 dth13 dth14 dth15] bridge_in
Atc [tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14] [dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 dtc12 dtc13 dtc14] bridge_in
Aenc [dclk drst dth0 dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 dth12 dth13 dth14 dth15 dtc0 dtc1 dtc2 dtc3 dtc4 dtc5 dtc6 dtc7 dtc8 dtc9 dtc10 dtc11 dtc12 dtc13 dtc14] [dc0 dc1 dc2 dc3 dc4] encoder
Acode [dc0 dc1 dc2 dc3 dc4] [code0 code1 code2 code3 code4] bridge_out
.model bridge_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model bridge_out dac_bridge(out_low=0 out_high=1 out_undef=64)
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/encoder/latif_encoder_cosim.vvp"]
Bcode code 0 v = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4)
