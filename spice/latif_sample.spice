* ============================================================================
* latif_sample.spice   Bottom-plate sample-and-hold
* ============================================================================

.subckt latif_sample vin hold ph1e ph1 ph1b vdd vss

* Top-plate switch
* Both devices are weak near 0.6 V at the slow corner. L = 0.4 um lowers the
* NMOS threshold there, and 40 um each keeps the switch below 0.6 kOhm over
* the span, less than the 1 kOhm source.
Xswn    hold ph1 vin vss             sg13_lv_nmos w=40u l=0.4u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
Xswp    hold ph1b vin vdd            sg13_lv_pmos w=40u l=0.2u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Hold-side dummies
* The gate loads on the hold node take part of the top-plate charge past the
* bottom plate, and the pedestal bows over the span. Dummies of two lengths
* give the fit two shapes a type; the widths were fitted over the three
* corners at 0.55, 0.80 and 1.05 V.
* Xdmn was refitted after the gates came to rejoin after the reset: the
* pedestal then runs from -0.49 mV (slow, 1 MS/s, 0.55 V) to +0.47 mV (fast,
* 10 MS/s, 0.80 V). A wider Xdmn moves both ends up, by about 0.5 mV per um
* at slow and 1 mV per um at fast, so the fit has little room either way.
Xdmn    hold dumn hold vss           sg13_lv_nmos w=7.59u l=0.8u ng=2 as=2.5806p ad=1.4421p ps=16.54u pd=8.35u
Xdmp    hold dump hold vdd           sg13_lv_pmos w=6.4u l=0.2u ng=2 as=2.176p ad=1.216p ps=14.16u pd=7.16u
Xdmp2   hold dump hold vdd           sg13_lv_pmos w=4.5u l=0.4u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u

* Dummy drivers
* Each dummy follows the edge of its own main device through one inverter,
* so it only turns on once the main switch is off.
Xidnp   dumn ph1 vdd vdd             sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xidnn   dumn ph1 vss vss             sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
Xidpp   dump ph1b vdd vdd            sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xidpn   dump ph1b vss vss            sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Hold capacitor, 1.3 pF
XCh hold bot cap_cmim w=29.4u l=29.4u

* Bottom-plate switch and its dummy
* 4 um adds less than 0.2 kOhm to the track path. The dummy takes back the charge
* that the switch leaves on the floating bottom plate before ph1 falls.
Xbsw    bot ph1e vss vss             sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbdm    bot bdum bot vss             sg13_lv_nmos w=0.95u l=0.13u as=0.323p ad=0.323p ps=2.58u pd=2.58u
Xibdp   bdum ph1e vdd vdd            sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xibdn   bdum ph1e vss vss            sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Wire loads
* Bottom plate to substrate and its wire; the hold wire is in latif_core.
Xwbot bot vss cparasitic c=30f
.ends latif_sample
