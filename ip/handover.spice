* handover: passes the store to the main converter's controller supply once PG rises
.subckt handover vout vmain pg vss

* n-well selector, the higher of vout and vmain
* Released, VMAIN sits at 1.8 V and the store near 1.3 V, so the well must follow VMAIN or the
* VMAIN-side drains would forward-bias into it.
xsel_out well vmain vout well sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel_main well vout vmain well sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well to vout while closed, when neither selector conducts
xwell_follow well gate vout well sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* well to vmain once released, while PG is high and close low
xwell_main1 well_main pg_b vmain well sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell_main2 well close well_main well sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch, store half
* Repeated W 0.6 L 0.25 units, because a wide P takes a higher threshold in these models and this
* width gives the most current at ss 0 C for its leakage at ff 70 C. While open, mid sits at vss,
* so this half leaks into vss and not into VMAIN. Eighteen units: every unit adds about 1.1 pA
* from VOUT while open at ss 70 C, where the pump's Rout is about 1.8 Gohm, and more at ff 70 C.
xstore1 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore2 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore3 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore4 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore5 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore6 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore7 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore8 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore9 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore10 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore11 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore12 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore13 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore14 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore15 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore16 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore17 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78
xstore18 mid gate vout well sky130_fd_pr__pfet_01v8 w=0.6 l=0.25 ad=0.174 as=0.174 pd=1.78 ps=1.78

* switch, VMAIN half
* With mid at vss this half has almost no voltage across it while open, so only its drain
* junctions leak into VMAIN, and the narrowest unit gives the least junction for its current.
xmain1 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain2 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain3 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain4 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain5 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain6 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain7 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain8 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain9 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain10 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain11 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain12 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain13 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain14 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmain15 vmain gate mid well sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* N pass beside the VMAIN half, gate at close
* While the store shares into VMAIN, mid sits near VOUT and the VMAIN half, its gate at vss and
* VMAIN rising from 0 V, carries only its weak-inversion saturation current at ss 0 C. This N
* carries the sharing while VMAIN is low, with close riding above VOUT on xboot_close. lvt at
* L 0.15, since it never holds much voltage: once VOUT holds mid at vss it can only pull VMAIN
* down, and once released close is at vss with mid floating near VMAIN. Early in the ramp, before
* the pull-downs hold mid, it passes mid's leakage into VMAIN, which the VMAIN half did less.
* W 10 brings VMAIN within 17 mV of the store 1 ms after closing at ss_cold; a wider one loads
* close and slows the latch for little more.
xpass mid close vmain vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mid to vss while open and PG low
* Wide, so that it holds mid against the store half's leakage at ff 70 C with VOUT near 0.15 V.
xmid_open mid close_b mid_low vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_pg mid_low pg_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate coupled to vout
* The driver is too weak to raise the gate with the store below about 0.2 V, and a lagging gate
* lets the switch conduct into VMAIN on the way up.
xcouple gate vout sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* switch gate, from the well, N long so that it barely fights the driver's P
xgate_p gate close well well sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgate_n gate close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PG inverted, strong P and long N so that pg_b follows VOUT up from tens of millivolts
xpg_p pg_b pg vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg_n pg_b pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set, while PG is high and VMAIN sits below VOUT
* Short P, because at ss 0 C they must raise close within a millisecond from VOUT near 0.46 V.
xset_pg set_mid pg_b vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_main close vmain set_mid vout sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold reference, four leak units through a diode
* The hold mirrors the diode eight times over, so it carries 32 leak units at any VOUT and the
* release never has to fight a strongly on P. Below about 0.3 V the diode can no longer carry its
* four units and the hold fades.
xref_diode bias bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref_leak1 bias vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_leak2 bias vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_leak3 bias vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_leak4 bias vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold
xhold_limit1 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit2 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit3 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit4 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit5 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit6 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit7 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_limit8 hold_mid bias vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold close close_b hold_mid vout sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleak close vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* close coupled to vmain
* The hold is far too weak to follow the converter's ramp of about 1.7 V/ms, so close follows
* VMAIN through this instead. VMAIN stays near 0 V until PG rises, so it gives no kick on power-up.
xboot_close close vmain sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* close to vss while open and PG low
xclose_open close close_b close_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_pg close_low pg_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* close to vss once open with VMAIN up, so that a release completes and holds
xclose_gate close gate close_main vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_main close_main vmain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VOUT level, vout_ok high above about 0.3 V
* A P with its gate at vss against a leak unit, as in the detector, so the level follows |Vtp| - Vtn
* and holds from ss 0 C to ff 70 C. The mirrored hold alone lets close down with femtoamperes at
* ss 0 C, far too slowly for the store to charge again.
xlevel_p vout_ok vss vout vout sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_leak vout_ok vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_p vout_low vout_ok vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlow_n vout_low vout_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclose_low close vout_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* close inverted, P strong and N long so that close_b rises as soon as close falls a little
* below VOUT, also near 0.3 V, where an N otherwise outruns a P
xclose_p close_b close vout vout sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclose_n close_b close vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release, a long stack so that it stays well under the hold until the clamp carries nanoamperes
xrelease1 close sense release_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease2 release_mid sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VMAIN detector supply, on only while closed
xhead hv gate vmain vmain sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ladder to VMAIN/4 and VMAIN/2
* The diodes carry femtoamperes at these levels and only fix the DC ratio, so the MIM caps set
* the taps on every ramp. The lower two caps are sized so that the comparator's gates, on half
* towards hv and on quarter towards vss, leave the taps at 1/2 and 1/4 within 1%.
xladder1 top3 top3 hv hv sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladder2 half half top3 top3 sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladder3 quarter quarter half half sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xladder4 vss vss quarter quarter sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap1 hv top3 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcap2 top3 half sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcap3 half quarter sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85
xcap4 quarter vss sky130_fd_pr__cap_mim_m3_1 w=5.45 l=5.45

* bottom plates to substrate, metal3 at 12.37 aF/um^2 and 40.99 aF/um of fringe
cbottom1 top3 vss 1.4f
cbottom2 half vss 1.4f
cbottom3 quarter vss 1.5f

* comparator, P on VMAIN/2 against N on VMAIN/4
* Both in weak inversion near the trip, so their thresholds cancel from ss 0 C to ff 70 C as in the
* detector, and the trip is four times |Vtp| - Vtn plus the size term, about 1.35 V. Each side is
* two repeated units, for matching.
xcomp_p1 sense half hv hv sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_p2 sense half hv hv sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcomp_n1 sense quarter vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.5 ad=0.319 as=0.319 pd=2.78 ps=2.78
xcomp_n2 sense quarter vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1.5 ad=0.319 as=0.319 pd=2.78 ps=2.78

* clamp on hv once tripped
* It sinks the converter's current, so VMAIN and the store wait at the trip until the latch opens
* instead of overshooting by the comparator's delay at ss 0 C.
xclamp hv sense vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feedback once close falls
* close follows VMAIN through xboot_close, so this stays off on the ramp and only turns on once
* the release has started, which then completes at once.
xfeedback sense close hv hv sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwwell well vss 5f
cwgate gate vss 5f
cwmid mid vss 3f
cwpgb pg_b vss 1f
cwclose close vss 1f
cwcloseb close_b vss 1f
cwhv hv vss 2f
cwsense sense vss 1f
cwbias bias vss 1f
cwvoutok vout_ok vss 1f
cwvoutlow vout_low vss 1f

.ends handover
