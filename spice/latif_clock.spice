* ============================================================================
* latif_clock.spice   Phase generator from the external clock
* ============================================================================

.subckt latif_clock clk ph1e ph1 ph1b con conb ckc ckreg vdd vss

* Input buffer
Xib0p   clkb clk vdd vdd             sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xib0n   clkb clk vss vss             sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xib1p   d0 clkb vdd vdd              sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xib1n   d0 clkb vss vss              sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Delay taps d1 to d4
* Each tap is a starved inverter and a restoring inverter. The 5 um pull-down
* delays a rising edge by about 1 ns, which gives the comparators time to reset
* before ph1 rises. Tap 1's pull-down is 6.5 um, so that ckc falls late enough
* after ckreg for the encoder's 1.2 ns input hold at fast, -40 C. The 0.45 um
* pull-up delays a falling edge by about 0.6 ns, so compare starts soon after
* the sampling edge. Tap 3 has a 2 um pull-up, so
* that con falls about 2 ns after the bottom plate returns to vss and the hold
* node has settled. Long channels keep the delays within 20% of typical over
* the corners.
Xt1ap   s1 d0 vdd vdd                sg13_lv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt1an   s1 d0 vss vss                sg13_lv_nmos w=0.15u l=6.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt1bp   d1 s1 vdd vdd                sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xt1bn   d1 s1 vss vss                sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt2ap   s2 d1 vdd vdd                sg13_lv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt2an   s2 d1 vss vss                sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt2bp   d2 s2 vdd vdd                sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xt2bn   d2 s2 vss vss                sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt3ap   s3 d2 vdd vdd                sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt3an   s3 d2 vss vss                sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt3bp   d3 s3 vdd vdd                sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xt3bn   d3 s3 vss vss                sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xt4ap   s4 d3 vdd vdd                sg13_lv_pmos w=0.15u l=0.45u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt4an   s4 d3 vss vss                sg13_lv_nmos w=0.15u l=5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xt4bp   d4 s4 vdd vdd                sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xt4bn   d4 s4 vss vss                sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ckreg = d0
Xrg0p   rgb d0 vdd vdd               sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrg0n   rgb d0 vss vss               sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xrg1p   ckreg rgb vdd vdd            sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrg1n   ckreg rgb vss vss            sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ckc = NOR(d1, d4)
Xnrp1   nr1 d1 vdd vdd               sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xnrp2   ckn d4 nr1 vdd               sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xnrn1   ckn d1 vss vss               sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xnrn2   ckn d4 vss vss               sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xck1p   ckcb ckn vdd vdd             sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xck1n   ckcb ckn vss vss             sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* ckc carries 16 footers and reset gates and 60 fF of wire, about 350 fF.
* A wider driver speeds the falling ckc, which resets the latches sooner
* after ckreg rises and eats the encoder's input hold (latch_reset bench).
Xck2p   ckc ckcb vdd vdd             sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xck2n   ckc ckcb vss vss             sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* con = d3, conb = NOT con
* con falls with d3 after the sampling edge and rises with d3 after the next
* CLK rise, 2 ns after ckc has fallen. The gates stay isolated through the
* decision and the reset, so the pull of the falling tail on each isolated
* gate during the decision is undone by its rise at the reset before the gate
* rejoins. With the top plate closing, the input then gives 7 to 45 fC in a
* conversion (sample bench), where a rejoin straight after the decision took
* up to 0.29 pC from the hold node at slow and left the taps a residue of the
* reset kick to recover.
Xcr1p   cnb d3 vdd vdd               sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcr1n   cnb d3 vss vss               sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 32 isolation switch gates and 60 fF of wire on each of con and conb
Xcn2p   con cnb vdd vdd              sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcn2n   con cnb vss vss              sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xcb2p   cby cnb vdd vdd              sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xcb2n   cby cnb vss vss              sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xcb3p   conb cby vdd vdd             sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xcb3n   conb cby vss vss             sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ph1 = AND(d1, d2), ph1b = NAND(d1, d2)
Xnap1   phn d1 vdd vdd               sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnap2   phn d2 vdd vdd               sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnan1   phn d1 na1 vss               sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnan2   na1 d2 vss vss               sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Top-plate switch gates, estimated at 0.16 pF (ph1) and 0.1 pF (ph1b)
Xp1p    ph1 phn vdd vdd              sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xp1n    ph1 phn vss vss              sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xp2p    phx phn vdd vdd              sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xp2n    phx phn vss vss              sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xp3p    ph1b phx vdd vdd             sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
Xp3n    ph1b phx vss vss             sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ph1e = NAND(NOT d0, d2)
Xe0p    d0b d0 vdd vdd               sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xe0n    d0b d0 vss vss               sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xnep1   pen d0b vdd vdd              sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnep2   pen d2 vdd vdd               sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnen1   pen d0b ne1 vss              sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xnen2   ne1 d2 vss vss               sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xe1p    peb pen vdd vdd              sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xe1n    peb pen vss vss              sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xe2p    ph1e peb vdd vdd             sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xe2n    ph1e peb vss vss             sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Wire loads
* The clock nets across the array carry their wire in latif_array.
Xw0 ph1   vss cparasitic c=10f
Xw1 ph1b  vss cparasitic c=10f
Xw2 ph1e  vss cparasitic c=10f
Xw3 ckreg vss cparasitic c=20f
.ends latif_clock
