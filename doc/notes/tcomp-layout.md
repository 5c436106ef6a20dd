# Time comparator layout: mirrored wires and kit rules

**Failure.** The first drawing of latif_tcomp ran both cross-coupling wires (q at y = 2.12 um, qb at 1.61 um) across the whole channel. Extraction gave 0.48 fF between rhi and qb but 0.24 fF between rlo and q, because only qb ran beside an input track. On the tcomp bench, 0.25 fF more between rhi and qb moves the time offset by 2.8 ps at tt.

**Cause.** A cross-coupled pair cannot be mirrored exactly, since both wires must cross the centre line at one point. With one track per output, one output runs beside its own input on one side only.

**Fix.** Each output runs on its own side at y = 1.61 um, beside its own input, and crosses to the opposite gate on a short segment near the centre (q at 2.12 um, qb at 2.63 um). Every extracted capacitance of rlo now equals that of rhi, and q and qb differ by about 0.01 fF. The PMOS row was raised so that both crossing segments lie over the substrate.

**Kit rules met on the way.** The kit's KLayout deck refused the first GDS for an nSD tap that reached the NWell edge (NW.e, 0.24 um), a substrate tap whose pSD came within 0.3 um of the NMOS gates (pSD.j), the generator's via1 and Metal2 on a 0.5 um wide stripe (M2.d, 0.144 um2), and a Metal2 pad 0.2 um from the input track (M2.b). LVS refused the schematic while it held cparasitic wire loads, which are ideal elements that cannot be drawn, so they were taken out of spice/latif_tcomp.spice and the extracted netlist now carries the wiring.

**Remaining offset.** With both halves mirrored, the tcomp bench still gives 0.13 to 0.48 ps over the corners. It comes from the encoder input on tc, which tcb does not have. Without that load the offset falls to 0.03 ps on the extracted layout and 0.001 ps on the schematic (tt, one ngspice run each).
