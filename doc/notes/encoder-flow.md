# Encoder flow

The encoder goes through the kit's ORFS flow by flow/encoder_flow.sh, which is the command bench encoder_flow of signoff/latif.toml. The flow runs in place in $FLOW_HOME with WORK_HOME under build/encoder_flow, so every output stays in the project's build folder, and its figures are in section 3.1 of the datasheet. A whole run takes about one minute on two cores.

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner otherwise |
| HOLD_SLACK_MARGIN | 0.1 ns | margin over the sign-off hold check |
| SETUP_SLACK_MARGIN | 0.5 ns | margin over the sign-off setup check |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.60 | a small block whose die is set by its 40 pins and the core ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing needs less reserve |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells after detailed routing |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |

The router left 117 violations after its first iteration and none after its fourth. The violation count is read from the router's metrics (detailedroute__route__drc_errors), and the slack from OpenSTA on 6_final.odb with 6_final.spef, each Liberty corner in a session of its own. A missing count, a missing report or an infinite slack stops the script with a non-zero exit.

## Traps

**Operating point of the hold deck.** With the Yosys netlist of the encoder (build/encoder/latif_encoder.spice) as the load of th, tc and ckreg, the latch_reset deck found no operating point at the slow corner (timestep too small at the initial point, after gmin and source stepping failed). The deck now loads each th and tc with one sg13g2_buf_1 and ckreg with one sg13g2_buf_4, which is the input stage of the routed encoder, and the operating point is found at every corner.

**Time comparators far from the transition.** A first version of the deck measured the fall of every th and tc at the reset, with the input above T(31), and failed at the fast corner because tc0 never fell. Far from the transition both comparators of a pair have a large overdrive, and either may win. The deck now takes the fall of every output that was high before the edge, checks that th7 and tc7 were high and th8 low, and requires every output to be low after the reset.

**Fast Liberty corner is cold.** The kit's fast Liberty is at 1.32 V and -40 C, while the fast corner of the specification is at 85 C. At ff, 1.32 V and -40 C the first change of th comes 1.21 ns after ckreg, against 1.55 ns at 85 C (doc/runs.md, section 7). The SDC uses 1.2 ns, and the row encoder_input_hold runs the deck at -40 and 85 C at every corner.

**Worst hold path.** The hold figures at both corners come from the code outputs, whose minimum output delay is 0 ns, and not from therm and tc. The worst input path has more than 1.2 ns of hold slack at both corners, since clk reaches the registers 0.12 to 0.29 ns after the port.
