Design notes
============

Failures met while designing lake-ember, each with its cause and the fix. Figures are schematic
ngspice runs on sky130A unless a note says otherwise.

Ring stage
----------

**No oscillation with a balanced-looking stage.** The first Schmitt stage had N at 4 um and P at
0.42 um, all at L 0.35 um, and no ring started at any corner at 120 mV. In weak inversion,
pfet_01v8_lvt at L 0.35 um carries about 1000 times the current per micrometre of
nfet_01v8_lvt (1.25 nA against 0.9 pA at W 0.42 um, |Vgs| = |Vds| = 60 mV, tt). The P side
therefore stays narrow and the main N devices were widened to 32 um, which starts the ring at
120 mV at tt (bare ring vmin 115 mV) and at ss_cold (80 mV).

**Mismatch samples dead at tt.** With P at 0.42 um and N at 32 um, 13 of the 20 tt mismatch
samples at 120 mV swung less than 0.8 of VIN, several not at all. A minimum P has a sigma Vth of
about 28 mV. The narrow P is also the leakiest per micrometre, so W 1 um adds only 27% of current
while cutting sigma to 18 mV. With P 1 um and N 40, 48, 56 and 64 um, 6, 3, 2 and 0 of the
tt samples missed (a feedback P of 1 um helps by one sample). The stage now uses P 1 um, N 64 um
and a feedback P of 1 um. Every tt and ss_cold sample now passes, the least swing being 0.833 at
tt. The cost is input charge, which rose from 305 to 385 pC at tt.

**The first cut did not start at ff_hot.** At ff and 70 C the lvt P at L 0.35 um conducts
33 nA/um at Vsg = 0 and changes its current only about five times over 120 mV. The first cut's
stage (P 1 um, N 64 um) was 24 times P-heavy there, and wider N (up to 256 um) or a stronger
feedback P did not start it. Its bare ring started at 98.6 mV at tt, 73.2 mV at ss_cold,
149 mV at ff and 0 C and only at 298.9 mV at ff_hot (``make vmin-bare``).

Rebalanced ring
---------------

The stage is now balanced at ff_hot and ss_cold takes the spread. The pull-up is two stacks of
eight minimum P, the pull-down is 48 repeated 0.42 um N in each position, the feedback P is a
stack of sixteen and the feedback N is sixteen repeated units. The N p-wells sit in one deep
n-well at vin. The steps that led there, each with the failure it met:

1. **Feedback P too strong.** With the pull-up stacked eight deep and a single minimum feedback
   P, a ring probe at ff_hot and 120 mV froze with osc at 0.24 of VIN whatever the N width
   (4 to 25 um). The feedback P's own Vsg = 0 current (about 43 nA) is larger than the stacked
   pull-up's, so it held pmid down. The feedback P is now as deep as the pull-up or deeper.
2. **Gain below one at the trip.** With the feedback P eight deep and N 40 x 0.42 um, one stage's
   DC transfer at ff_hot reached only 0.89 of VIN, tripped at 0.60 and had a gain of 1.4 there,
   and the ring did not start. With N 80 the gain at the trip was 2.0 and the ring swung 0.82 of
   VIN. A feedback P of sixteen lifted the high level to 0.94.
3. **Input charge.** With the p-wells at vss and N 80 the bare ring alone drew 0.252 pC a
   period at tt and 200 mV, which leaves too little of the 180 pC for the buffer. With the
   p-wells at vin the N carries 2 to 2.6 times more current, so 48 N per position balance the
   same stacks, and the bare ring draws 0.191 pC a period (period 106.7 us).
4. **ss_cold mismatch.** With four feedback N, 3 of the 20 ss_cold samples at 120 mV swung below
   0.8 of VIN (least 0.645, sample 19). At ss_cold the stage is N-heavy and its pull-up slow, and
   a stage whose P is weak by mismatch does not reach vin before the wave returns. A pull-up of
   two stacks of six fixed sample 19 (0.948) but left the worst ff_hot sample at 0.801. Sixteen
   feedback N raise the upper trip instead, which gives the slow node more time, and sample 19
   swung 0.976 with twelve and 0.925 with 24, while the worst ff_hot sample went from 0.830 to
   0.834 and 0.863.

The bare ring with mismatch (``ring.sp`` with the ring alone, eight samples and the nominal at
each point, 120 mV, before step 4) swung 0.848 to 0.876 at ff_hot, 0.826 to 0.983 at ss_cold
and 0.966 to 0.987 at ff and 0 C. The nominal bare ring at ff_hot, whose five stages are exactly
alike, first settled in a slow mode of small swing for about ten periods and then ran with
irregular periods (sustain ratio 0.926). Every mismatch sample ran regularly, and in lake_ember
the buffer's load on osc breaks the symmetry, so the nominal runs regularly there too.

With sixteen feedback N and ring_core drawn (``signoff sim signoff/lake_ember.toml ring --corner
C`` with 20 samples), the ring at 120 mV swung 1.002 at tt (samples 0.996 to 1.009), 0.989 at
ss_cold (samples 0.831 to 0.995) and 0.850 at ff_hot (samples 0.849 to 0.882), and the 80 mV
stretch row read 0.866 at tt. The lowest input at which the ring starts inside lake_ember
(``make vmin CORNER=C TEMP=T``, schematic) is 74.3 mV at tt, 80.6 mV at ss and 0 C, 101.7 mV at
ff and 0 C and 115.4 mV at ff and 70 C. The bare ring's own bisection (``make vmin-bare``) cannot
be repeated on this stage. With five exactly equal stages and no load on osc, the nominal bare
ring stays at its equilibrium at 0.30 V at ff and 0 C and at ff and 70 C, because the first
coarse pass takes steps of milliseconds and damps the kick, so the bisection stops at its upper
end. Inside lake_ember the buffer's load on osc breaks that symmetry, and the ring runs at 0.30 V
at ff_hot (period 4.9 us, swing 1.005).

**A kick ten times smaller.** The kick is 10 pA for 0.25 us, 2.5 aC. With 1 pA instead, the
nominal ring at tt and 120 mV swung 1.002 with a sustained ratio of 1.000, the same as with the
full kick.

**The time step was too coarse at ff_hot.** The benches took their step limit from the time of
the first six periods of a pass with 5 ms steps. At ff_hot that pass ran several times too slow,
so the counted pass had only about ten points a period and read the swing 5 to 8% wrong. The
benches now run two coarse passes, the first sizing the second at 50 points a period and the
second sizing the counted pass at 100 (50 in the 300-period runs, to keep CI short), from the
time between the 4th and 6th period. At ff_hot the worst-case ring deck read a swing of 0.8493 at
100 points a period and 0.8499 at 200.

Buffer and input charge
-----------------------

The first cut's buffer (finals of 192 um N, every P a single 0.42 um device) held VOUT at
0.667 V at ff_hot and drew most of the first cut's 502.5 pC. The second buffer followed the ring's
rules: each stage is a stack of minimum P against 0.42 um N copies in the ring's deep n-well,
balanced at ff_hot. The chains are P 16 / N 16, P 8 / N 32 and P 4 / N 96 for clk, P 8 / N 32
and P 4 / N 96 for clkb, and the aligning pair is P 16 / N 8. The first stages load osc with 48
N, half of what a ring stage presents. Mismatch does not matter in the buffer, so its N copies
are kit devices with ``m`` and ``mult``. A lighter first stage (N 8 and 16) moved the worst
ss_cold ring sample only from 0.646 to 0.672 and was not kept.

**Input charge over 180 pC once drawn.** With sixteen feedback N and ring_core drawn, the whole
bench at tt drew 220.8 pC (ring_core 211.1 pC, pump 9.7 pC, clean-clone CI run of commit c4e00ad).
Three attempts on that stage did not close it: four feedback N met the row on the schematic
(161.7 pC) but left 3 of the 20 ss_cold ring samples under 0.8; a ring_core run read 0.549 to
0.603 pC a period for four to sixteen feedback N, so the feedback N cost about 16 pC and the drawn
wiring about 43 pC; and a lighter buffer (finals of N 64, or P eight deep) cut at most 0.06 pC a
period while clk and clkb swung only 0.84 to 0.90 of VIN. The ring stage, the buffer and the pump
switches were then re-sized together, as below.

**Where the drawn core's charge went.** The whole bench at tt and 200 mV was run on copies of
``tb/whole.sp`` with zero-volt sources in the supply of the ring, of the buffer and of the pump,
and between ring_core's clock pins and the pump, on the schematic and on sign-off's extraction of
the drawn core at commit cbe4961. A run with the pump left out gives the buffer's own share.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - share of the input charge, pC
     - schematic core
     - drawn core
   * - ring (five stages)
     - 74.9
     - 91.4
   * - buffer, without the pump
     - 43.3
     - 65.1
   * - clock drive into the pump
     - 52.1
     - 54.6
   * - pump input
     - 9.5
     - 9.7
   * - total
     - 179.9
     - 220.8

Net by net, the extraction's wiring capacitance (summed over every partner) was 38 to 41 fF on
each of n1 to n4, about 16 fF of it to vin through the p-well under the ring, 59 fF on osc, 17 fF
on each nmid, 53 and 54 fF on the buffer nodes a2 and b1 (12 fF of it between the two, whose
straps crossed the ring side by side and swing oppositely), 13 fF on a1 and 11 fF on clk and
clkb. That is about 470 fF of switched wiring, or about 27 pC over 300 periods. The rest of the
41 pC came from the slower ring (167.6 us a period against 122.9 us on the schematic), because the
core's static current runs for each whole period: with osc held still, the buffer alone drew 0.39
to 0.49 nA at tt, about 0.15 nA of it through the p-well junctions, which sit forward biased at
vin. The schematic split each ring stage's 14.6 pC into 9.0 pC through its pull-up, 3.5 to 3.9 pC
through its feedback N (the current that the feedback N passes into the falling pull-down) and
1.8 pC through its p-well, and the buffer into 2.8 pC for a1, 6.1 for a2, 8.4 for b1, 7.3 and
7.8 for the finals without the pump, 5.0 for the aligning pair and 5.8 through the p-wells.

**Re-sizing.** Each lever was tried alone on the schematic, on the whole bench at tt (input charge
and VOUT after 300 periods) and the ring bench at ff_hot and 120 mV (swing), in copies of the
project's decks with the trial sizes. Starting from 179.9 pC, 0.830 V and a swing of 0.840:

.. list-table::
   :header-rows: 1
   :widths: 52 12 12 12

   * - lever
     - pC
     - VOUT (V)
     - swing
   * - P and N counts at their product's optimum (two stacks of 14, N 28, feedback P 28, twelve
       feedback N)
     - 173.7
     - 0.842
     - 0.846
   * - four feedback N for sixteen
     - 165.2
     - 0.822
     - 0.834
   * - no aligning pair in the buffer
     - 172.5
     - 0.821
     -
   * - a1 at P 16 / N 8
     - 178.7
     - 0.830
     -
   * - pre-drivers at P 12 / N 20
     - 176.0
     - 0.829
     -
   * - pump NMOS W 5 (W 7)
     - 175.3 (177.7)
     - 0.819 (0.834)
     -
   * - pump PMOS L 1.0
     - 177.6
     - 0.830
     -

The counts at their product's optimum saved 16 pC in the ring but slowed it from 123 to 165 us a
period, and the buffer then spent 10 pC more in static current. On its own no lever reached the
160 pC target. The ring's swing at ff_hot, on the other hand, rose with a deeper feedback P: at
twice the pull-up's depth it pulls pmid down less while out is high, and osc's high level went
from 0.924 to 0.955 of VIN. With the stage a little N-heavy at ff_hot (pull-up stacks of 12 against
38 N, feedback P of 48) the swing reached 0.882. The longer period and the pump PMOS at L 1.4,
which leaks less at Vsg = 0 at ff_hot, lifted VOUT after 300 periods to 0.85 V at tt and 0.76 V
at ff_hot, and that margin paid for a lighter buffer: no aligning pair, a1 at P 24 / N 8,
pre-drivers at P 12 / N 14 and finals at P 6 / N 56. The feedback N stayed at sixteen, because
with eight, 2 of 10 ss_cold mismatch samples swung under 0.8 (the stage driving osc, whose P was
weakest by mismatch, reached 0.71 of VIN), and with twelve the least of seven samples was 0.805.
A narrower N1 in the pull-down (N1 32 against N2 48) raised the upper trip as well but cost 0.01
of the ff_hot swing and still left a sample at 0.73.

On the schematic the re-sized core draws 147.6 pC at tt, with VOUT after 300 periods at 0.825 V at
tt, 0.831 V at ss_cold and 0.730 V at ff_hot, and PG rising at 0.538, 0.502 and 0.525 V
(``signoff sim signoff/lake_ember.toml whole --corner tt,ss_cold,ff_hot --schematic --at
vdd=0.2`` at commit 66f9d52). With 20 mismatch samples at 120 mV (scratch decks as above, N
repeated one by one) the least ring swing was 0.990 at tt, 0.858 at ss_cold and 0.887 at ff_hot
for 38 N a position, and 0.838 at ss_cold for 36 N.

**A tighter drawn core.** ring_core is now drawn with every stage twelve poly lines wide, each line
running through a stack of 0.42 um stripes so that one gate contact serves up to nine devices,
the wires between stages on metal3 over the P, and the buffer beside stage 1 with its stages
feeding each other directly. The switched wiring fell from 447 to 156 fF (osc 23.7 fF, n1 to n4
17.3 to 18.7 fF, each nmid 7.3 fF, a2 and b1 6.6 fF, clk and clkb 3.5 fF) and the area from 2,023
to 1,151 um². The whole bench at tt draws 154.5 pC on the drawn core against 147.6 pC on the
schematic, with the period at 186.8 us against 163.4 us (``signoff sim signoff/lake_ember.toml
whole --corner tt`` at commit 0ef178e). A first drawing of this arrangement (commit 84f64d0, 155.7
pC) drew 17 pC less when the wiring capacitance of osc and n1 to n4 was left out of its netlist,
and its period fell from 189.6 to 156.1 us: most of the cost is the period, since every
femtofarad on a ring node slows the ring and the static current then runs longer.

Crossings outside CI
--------------------

Each block's shortest bench was run once where the specification's ranges cross, with the drawn
core, by ``make crossings NETLIST=extracted JOBS=4`` at commit 217e3aa (``build/crossings_extracted.md``).
The detector's rows are under the power-good detector below.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 10 60

   * - bench
     - process, temperature
     - VIN
     - res/cap
     - figures
   * - ring
     - ss, 70 C
     - 0.12 V
     - high/high
     - swing_ratio 0.853, sustain_ratio 1.000, period_us 926
   * - ring
     - ff, 0 C
     - 0.12 V
     - low/low
     - swing_ratio 0.964, sustain_ratio 1, period_us 434
   * - ring
     - sf, 0 C and 70 C
     - 0.12 V
     - nom/nom
     - does not start (osc sits at 0.08 and 0.11 of VIN)
   * - ring
     - fs, 0 C and 70 C
     - 0.12 V
     - nom/nom
     - does not start (osc sits at 0.92 and 0.87 of VIN)
   * - ring
     - ss, 0 C
     - 0.12 V
     - low/low
     - swing_ratio 0.980, sustain_ratio 1, period_us 65770
   * - ring
     - ff, 70 C
     - 0.12 V
     - high/high
     - swing_ratio 0.890, sustain_ratio 1, period_us 32.7
   * - whole
     - ss, 0 C
     - 0.2 V
     - low/low
     - vout_300 0.856, qin_pc 176.8, period_us 10560
   * - whole
     - ff, 70 C
     - 0.2 V
     - high/high
     - vout_300 0.733, qin_pc 263.0, period_us 12.8
   * - whole
     - ff, 0 C
     - 0.3 V
     - low/low
     - vout_300 1.224, vout_peak 1.237, qin_pc 207.0, period_us 17.3

The output from 300 mV at ff and 0 C was 1.224 V after 300 periods and still rising there. With
the pump of commit e6896ca and the ideal 10 pF store, the whole bench at that corner reads 1.171 V
after 300 periods, and a copy of it counting 1500 periods settles at 1.353 V by the 750th period,
inside the 1.5 V budget.

**ss at 70 C.** On the schematic the re-sized ring swung only 0.713 of VIN there at 120 mV (osc
between 0.13 and 0.84 of VIN), below the 0.772 of the earlier stage, because ss at 70 C is about
6.4 times more N-heavy than ff_hot at the same temperature, where each device changes its current
only five to twenty times over 120 mV, so the swing there trades directly against the ff_hot one
(scratch ring decks at commit 66f9d52, ff_hot against ss at 70 C: 0.882 and 0.713 for the stage as
built, 0.879 and 0.745 with 32 feedback N, 0.886 and 0.719 with a feedback P of 96, 0.839 and 0.790
for two stacks of eight against 40 N, 0.794 and 0.821 against 32 N). On the drawn core it swings
0.853 (table above). The drawn stacks share their diffusion, so each N junction has about half the
schematic's area, and the p-well junctions, forward biased at vin, are what pulls the low nodes up
at 70 C: with the p-well of N2 at vss instead (N2 60, N1 40) the schematic ring swung 0.849 at ss
and 70 C and 0.884 at ff_hot, though for 187 pC at tt. That the junction area alone accounts for
the drawn core's 0.853 was not tested apart. The drawn core meets 0.8 there, and no row holds it.

**sf does not start within the input range.** At sf the lvt N is the fast device, and a stage
balanced to start at ff_hot and 120 mV is about 2,300 times N-heavy at sf and 0 C. In weak
inversion that puts the stage's trip point at VIN/2 minus (n phi_t / 2) ln 2300, about 20 mV at
0.30 V, where the N has no drain voltage left and the stage's gain is about one. Three attempts,
each the ring bench at sf, 0 C and 0.30 V in scratch decks of the schematic at commit 66f9d52:

1. The re-sized stage: dead, osc at 0.07 of VIN for the whole 20 s. ``make vmin CORNER=sf TEMP=0
   NETLIST=extracted`` at commit 217e3aa stops at 0.30 V the same way.
2. The N p-wells at vss, which takes away the forward body bias that strengthens the N more at
   0.30 V than at 120 mV, with 88 N a position and 36 feedback N to balance ff_hot again: the ring
   starts (period 9.4 ms, swing 1.01), swings 0.904 at ff_hot and 0.846 at ss and 70 C at 120 mV,
   but draws 204.5 pC at tt with a period of 341 us.
3. A stage 30 times stronger in P (one minimum P a half, N 24 a position): it starts at sf and
   0.30 V (period 156 us) but is dead at ff_hot and 120 mV.

A stage that starts at both ends needs its P/N ratio to follow the process, which no fixed ratio
does. The row stays on the pending list with the second attempt as its best figure.

**sf at 70 C stops the simulator.** ``make vmin CORNER=sf TEMP=70 NETLIST=extracted`` stops at its
first point, 0.30 V, with "Timestep too small" 48.9 us into the ramp, at node vin. The ring is
dead there, the first pump stage's output sits at 0.06 V under an input of 0.29 V, and its p-well
junction is forward biased by 0.23 V. The same happens with Gear integration, trtol 1, reltol
1e-4, gmin 1e-12 or 1e-14, abstol 1e-15, chgtol 1e-18, vntol 1e-7, itl4 100, rshunt 1e14, a
series resistance of 100 ohm or 1 kohm in the junction, and the junction entered at 1e-6 or 1e-3
um² of area or at its true 52 um² (which stalls at 0.26 us instead). It runs through without
either the p-well or the substrate diode. Six lines repeat it: the kit's pw2dn diode at sf and
70 C (area 1e-9, perimeter 85 um) driven from the 5 ohm generator ramp with its cathode held
near 0 V by 10 Mohm stops when its forward voltage reaches 0.23 V, close to half the sidewall's
built-in potential at 70 C, whatever the options, and runs through with a perimeter of 20 um. The
schematic run at sf, 70 C and 0.30 V finishes, with the ring dead (osc at 0.2 of VIN). The fault
pump_clock_load_10p meets the same junction at ss, 70 C and 0.30 V (below). The row stays open
on the pending list.

**Start-up inputs.** ``make vmin CORNER=P TEMP=T NETLIST=extracted`` bisects the lowest input at
which the ring starts inside lake_ember on the drawn core. It gives 72.2 mV at tt and 27 C and
108 mV at ff and 70 C (commit 217e3aa), 81.7 mV at ss and 0 C (commit 5a73bfc, the same circuit
with KLU) and 0.207 V at fs and 70 C (commit 217e3aa). At fs and 0 C the schematic core gives
0.219 V (``make vmin CORNER=fs TEMP=0``, commit 66f9d52), and the drawn core runs at 0.233 V
and not at 0.199 V. At sf the ring does not start up to 0.30 V, at 0 C nor at 70 C (above).

Pump
----

**Kit diodes stopped the transient.** With the p-well to deep n-well diode at its real area the
kit's series resistance comes out near 1e-11 ohm, ngspice loses the anode current to rounding,
and the run ends with "timestep too small". The p-well floor is entered as extra sidewall, which
keeps the capacitance and sets the resistance near 1 ohm. The substrate diode keeps its area,
because its anode is vss.

**Clock held high at power-up.** A bench clock held at VIN while VIN was still 0 pushed the flying
nodes below ground. Both clocks now rise with VIN during the ramp.

**First sizes too slow.** Cf 0.25 pF, NMOS 7 um and PMOS 1.2/1 um reached only 0.70 to 0.78 V,
because the flying nodes sag early in charging and starve the NMOS gates. Cf is now 0.30 pF with
NMOS 10 um and PMOS 1.5/0.7 um. Wider NMOS (28 to 56 um) added top-plate parasitic and gave
0.35 V at ss_cold.

**Short of 0.60 V at ff and 0 C.** The whole bench from 200 mV at ff and 0 C, with low
passives, read 0.592 V after 300 periods (``signoff sim signoff/lake_ember.toml whole --corner
ff_hot --at vdd=0.2 --at temp=0`` on the drawn core at commit 322799e, with an ideal 10 pF
store). The crossings had run that corner only from 0.30 V, and the benches' store of
cap_mim_m3_1 (70.7 by 70.7 um) was 8.9 pF at low cap and 11.2 pF at high cap, which lifted every
ff figure. That store read 0.636 V at the same corner. Every bench now loads VOUT with an ideal
10 pF, and the row whole_vout_300_ff_cold holds this case in CI.

To find the loss we held VOUT at 0.55 V and drove the pump from the drawn core, with meters in
both switches of stages 1 and 4, for 40 periods (scratch decks of commit 322799e). The pump moved
16.4 fC a period into VOUT at ff and 0 C against 33.8 fC at tt, with the same 0.20 V of clock
swing. The output switches' reverse charge was 2.1 fC against 1.9 fC, so leakage was not the
cause. In the low phase each flying node rose only from 0.376 to about 0.40 V towards its input
at 0.465 V (at tt from 0.39 to 0.44 V). The input N has only the step from one stage to the next
as gate drive, about 0.1 V under this load, and at ff and 0 C it is at its weakest while the P
makes the ring 2.6 times faster than at tt. So the N switch leaves charge behind in every
phase. The same decks gave these figures a period for other input switches:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - input N switch
     - ff, 0 C (fC)
     - tt (fC)
     - input at tt (fC)
   * - W 5, L 0.35 (before)
     - 16.4
     - 33.8
     - 525
   * - W 5, L 0.18
     - 10.0
     - 27.7
     - 496
   * - W 5, L 0.25
     - 11.4
     - 28.6
     - 500
   * - W 5, L 0.5
     - 16.4
     - 34.1
     - 528
   * - W 5, L 0.7
     - 15.4
     - 33.1
     - 525
   * - W 3.5, L 0.5
     - 14.4
     - 32.1
     - 514
   * - W 7.5, L 0.35
     - 18.9
     - 35.3
     - 538
   * - W 10, L 0.35
     - 20.0
     - 35.1
     - 542

A shorter N was worse, and a longer one no better, so only the width helps. On the whole bench
W 7.5 gave 0.645 V at ff and 0 C and 0.842 V at tt for 157.1 pC, and W 10 gave 0.669 V and 0.832 V
for 158.5 pC (copies of commit 322799e with the 10 pF store and only the width changed). The
switches are now W 7.5, with the p-well and deep n-well diodes grown to match. With this pump the
whole bench reads 0.842, 0.848 and 0.736 V at tt, ss_cold and ff_hot and 0.644 V at ff and 0 C, the
input charge at tt is 157.1 pC, and the ring at ff_hot and 120 mV still swings 0.890 of VIN
(``signoff sim`` at each corner on commit e6896ca). PG rises in that run at 0.579 V at ff and 0 C,
1 mV inside the specification's bound of 0.58 V on the rising threshold, because the store charges
faster there than the detector's delay follows.

**The widened pump stopped the model's fit at ss and 70 C.** In the clean-clone CI run of commit
c14b11c the model and fit benches at ss_cold stopped in their ring run at 70 C and 0.30 V with
"Timestep too small" 7.6 us after the supply's 50 us ramp, where the first stage's p-well
junction to its deep n-well sat about 0.23 V forward as the ring started. That is the kit diode's
trap seen before at sf and 70 C (crossings above). On that run's deck the ring ran through with
the input switches at W 5 and at W 6 with the diodes of W 5, and stopped at W 6 with its own
diodes, at W 6.5, 7 and 7.5, with W 5 in the first stage alone, with Gear integration, with
gmin 1e-14, without KLU, and with the junction split into three or five diodes. With the supply
ramped in 500 us it ran through, and the fit's ring runs now ramp that way. They read only
periods long after the ramp. The model bench then read 1.2, 15.6 and 11.0 mV of VOUT error at
tt, ss_cold and ff_hot (``signoff sim signoff/lake_ember.toml model`` at each corner on commit
7f9ef89).

Power-good detector
-------------------

**Picoampere currents read wrong.** The default gmin (1 pS a junction) and abstol (1 pA) read
11 pA of detector current and moved the ss_cold threshold to 0.60 V. The pg bench sets gmin to
1e-16 and abstol to 1e-17, and Gear integration, which stops the supply current ringing after PG
switches.

**Hysteresis from DC sweeps.** ngspice jumped between the latch's two states inside the
hysteresis band. The thresholds come from slow transients instead.

**Delay read as hysteresis.** Ramps of 1000 and 100 s gave 6.5 mV between the two rates at
ss_cold. Ramps of 1e5 and 1e4 s agree within 0.5 mV at every corner.

**No pA-level threshold from an NMOS at VOUT.** nfet_01v8 carries nanoamperes at 0.5 V even at
W/L 0.02. The trip now compares the weak-inversion current of a PMOS stack with the off-leakage
of a bank of NMOS units, which move together with process and temperature.

**Leakage does not scale with L.** nfet_01v8 at L 1 um leaks less than at L 4 um. The leak bank
repeats identical W 1, L 4 um units, and their count (11 at first, eight beside the fs leak
below) sets the trip.

**PG rose late in the whole circuit.** The first cut's trip on the slow ramps was 0.490 to
0.504 V, but in the whole circuit's own run from 200 mV (the clean-clone CI run of commit f456cf6)
PG rose with VOUT at 0.572 V at tt, 0.529 V at ss_cold and 0.562 V at ff_hot, 8 mV inside the
0.58 V bar at tt. Near the trip, sense is charged only by the small excess of the stack's current
over the leak bank's, a fraction of a picoampere at tt, while VOUT rises at 1 V/s at ss_cold,
about 70 V/s at tt and 650 V/s at ff_hot. The lag grows by about nφt for every factor e in rate
over current, so it can only be bought back with current, and the 50 pA supply row and the load
budget at ss_cold leave little. We tried a lighter first inverter, a leak bank of W 0.42 L 1
units, a capacitor from VOUT to sense and one long device in place of the stack, on ramps at the
whole run's rates in scratch decks. The inverter and the long device changed the lag by a few
millivolts, and the capacitor helped at tt but made ss_cold and ff_hot later. The leak bank of
W 0.42 L 1 units doubles the current and cut the lag, but in the pg bench it drew 74.6 pA at
ff_hot and stepped the drop by 7.9 mV at ss_cold, so it was not kept. Instead the trip is set
lower. The stack is now four W 1 L 1.5 units in place of four W 1 L 4, and the slow-ramp trip is
0.453 to 0.461 V at the three corners, which leaves room below 0.58 V for the lag. In the whole
run PG now rises once, and never falls, at 0.545 V at tt, 0.508 V at ss_cold and 0.527 V at ff_hot
(``signoff sim signoff/lake_ember.toml whole --corner C``, commit 0adce3a).

**Hysteresis from a parallel pull-up.** The first cut made its hysteresis with two more stacked
units beside the sense stack, switched on by sense_b. A hysteresis switch of W 1 L 0.5 now shorts
the upper three of the four stack units while PG is high, so it moves the stack's tap and adds no
path beside it. The hysteresis is 38 to 49 mV at the three corners. A first try with three units
of L 2 and the upper two shorted only tripled the stack's current, and one ss_cold mismatch
sample (sample 11) kept only 22.1 mV.

**Crowbar in the first inverter.** With a trial stack of three L 2 units, the first cut's inverter
P (W 1 L 0.5) drew 79 pA at ff_hot while sense crossed the trip, over the 50 pA row. Both inverter devices are
now W 1 L 2.4, and the peak supply current at ff_hot is 12.6 pA. The largest peak among the
ff_hot mismatch samples is 56.5 pA (sample 5). It is read in the one time step in which PG
switches, so it is the charge of the internal nodes rather than a standing current, and no row
holds the samples' supply current.

**The skewed corners moved the trip.** The trip compares a P stack with an N leak bank, so
it follows |Vtp| minus Vtn. That cancels from ss_cold to ff_hot, but not at sf and fs. The pg
bench at the crossings of ``make crossings``, run alone at commit 0adce3a by

.. code-block:: sh

   .venv/bin/python -c "from lake_ember.run import crossings, run_crossings, crossing_table; \
       runs = [c for c in crossings() if c.bench == 'pg']; print(crossing_table(runs, run_crossings(runs, 3)))"

read:

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 12

   * - process, temperature
     - res/cap
     - vth_rise (V)
     - hyst_mv
     - ipg_max_pa
     - load_drop_mv
   * - sf, 0 C
     - nom/nom
     - 0.5455
     - 37.5
     - 0.69
     - 15.9
   * - sf, 70 C
     - nom/nom
     - 0.5242
     - 46.4
     - 16.9
     - 1.64
   * - fs, 0 C
     - nom/nom
     - 0.3897
     - 40.8
     - 0.11
     - 2.60
   * - fs, 70 C
     - nom/nom
     - 0.3766
     - 47.2
     - 7.84
     - 0.54
   * - ss, 70 C
     - high/high
     - 0.4454
     - 45.5
     - 6.67
     - 0.50
   * - ff, 0 C
     - low/low
     - 0.4737
     - 40.0
     - 0.51
     - 10.3

The fs thresholds fell below 0.42 V. Setting the trip lower for the lag spent the margin that the
first cut had there (0.424 and 0.428 V). A trip between like devices would cancel the skew, but
in weak inversion two devices of one type compare only through nφt·ln K, which rises by 26% from
0 to 70 C. Spread that way over the three corners, with the 30 to 80 mV lag of the whole run on
top, it does not fit inside 0.42 to 0.58 V. A like-device trial of 170 devices (an N reference
against an N stack driven through two level-shifting followers) met the slow-ramp rows at the
three corners (0.452 to 0.503 V), but on ramps at the whole run's rates in scratch decks it
tripped 60 to 80 mV late, and smaller capacitors on its follower nodes made the error swing early
or late with the rate. It was not kept.

**What moves the trip at sf and fs.** We split the detector of commit 5a73bfc in DC scratch
decks at each point: the stack and the bank with sense held at 50 mV (below the trip sense sits
at 1 to 60 mV), the stack against the bank with sense free, and the first inverter alone. The
trip is where the stack overtakes the bank. At the trip the inverter switches once sense
reaches 0.05 to 0.07 V at every point, so sense only has to leave the floor, and the point
where sense meets the inverter's switching point lies within 3 mV of the current balance
everywhere. The inverter therefore plays no part in the skew. Sense swings from a tenth to nine
tenths of VOUT within 6 to 28 mV of VOUT, so even an inverter whose switching point followed the
skew the other way could lift the trip at fs by 15 mV at most. What moves is the ratio of the two
currents, each against the CI corner at the same temperature:

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 14

   * - point
     - stack at VOUT 0.45 V (fA)
     - bank (fA)
     - stack, against CI
     - bank, against CI
     - pg bench trip (V)
   * - tt, 27 C
     - 302
     - 379
     -
     -
     - 0.458
   * - ss_cold
     - 20.1
     - 29.0
     -
     -
     - 0.461
   * - ff_hot
     - 7,990
     - 8,320
     -
     -
     - 0.453
   * - sf, 0 C
     - 5.9
     - 137
     - 0.29 (+37 mV)
     - 4.7 (+47 mV)
     - 0.545
   * - sf, 70 C
     - 1,890
     - 10,780
     - 0.24 (+60 mV)
     - 1.30 (+11 mV)
     - 0.524
   * - fs, 0 C
     - 142
     - 19.8
     - 7.1 (-60 mV)
     - 0.68 (-12 mV)
     - 0.390
   * - fs, 70 C
     - 19,650
     - 3,130
     - 2.5 (-36 mV)
     - 0.38 (-40 mV)
     - 0.377

The trip moves 30.4 mV for every factor e in the ratio at 0 C and about 41 mV at 70 C, and the
millivolts in the table are each current's share of that. The stack sets most of the shift at
fs and 0 C and at sf and 70 C, the bank most of it at sf and 0 C, and at fs and 70 C they share
it about equally.

**Three attempts at sf and fs.** Each idea was tried in scratch copies of the pg bench
(``tb/pg.sp`` with a trial cell in place of ``ip/pg.spice``, measured by ``lake_ember.measure pg``,
one ngspice run a point) at commit 5a73bfc, at the four skewed points and the three CI corners.
The rising thresholds, in volts:

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 9 9 9 9

   * - cell
     - tt
     - ss_cold
     - ff_hot
     - sf, 0 C
     - sf, 70 C
     - fs, 0 C
     - fs, 70 C
   * - as built (5a73bfc)
     - 0.458
     - 0.461
     - 0.453
     - 0.545
     - 0.524
     - 0.390
     - 0.377
   * - 1a: ten P W 0.42 L 0.18 in their own well beside eleven N
     - 0.461
     - 0.461
     - 0.477
     - 0.545
     - 0.532
     - 0.445
     - 0.459
   * - 1b: one such P in the stack's well, cut off by sense_b, eleven N
     - 0.459
     - 0.461
     - 0.468
     - 0.545
     - 0.524
     - 0.438
     - 0.468
   * - 1c: two pairs of such P, eight N
     - 0.448
     - 0.450
     - 0.458
     - 0.535
     - 0.508
     - 0.436
     - 0.467
   * - 1d: as 1c with stack units of L 1.8 (kept)
     - 0.458
     - 0.459
     - 0.470
     - 0.542
     - 0.520
     - 0.444
     - 0.478
   * - 2: stack of four P W 1 L 4, four N W 1 L 8
     - 0.445
     - 0.448
     - 0.438
     - 0.529
     - 0.504
     - 0.381
     - 0.361
   * - 3: N follower W 1 L 1.5 on top of the stack, eleven N
     - 0.744
     - 0.748
     - 0.743
     - none
     - 0.832
     - 0.660
     - 0.665

1. *A leak bank mixing N and P units.* A narrow short P is what the kit's fs corner moves most:
   against a W 1 L 4 N unit, W 0.42 L 0.18 P with Vsg = 0 leak 7 to 20 times more at fs than at
   ff_hot and 6 to 70 times less at tt and ss_cold, depending on their well and stacking. Beside
   the bank they take over at fs only. In their own n-well (1a) they needed a stack of ten, and the
   well's junction to the substrate (entered as the kit's ps2dn diode, 12 um² and 15 um) raised the
   ff_hot trip from 0.469 to 0.477 V. The standing current after PG's rise there was 19 pA against
   12 pA. The supply peak read 24.6 pA there, but 69.8 pA with a stack of fourteen, and in a run at
   10 ms steps on a short piece of the ramp a stack of twelve drew 66.7 pA at PG's rise, where the
   cell as built read 30.8 pA, because the hysteresis switch quadruples a larger stack current. In
   the stack's n-well (1b) the 0.4 V of reverse bias before the trip keeps one device weak enough,
   and an N switch driven by sense_b cuts it off while PG is high, where it would draw tens of
   picoamperes. With eleven N units, two pairs in place of the single P (for half its mismatch)
   read a supply peak of 55.6 pA at ff_hot, so the bank went down to eight units (1c). That cell
   kept every CI row on the nominal runs, but one of the 20 tt mismatch samples (sample 1) rose at
   0.403 V with no hysteresis
   (``signoff sim signoff/lake_ember.toml pg --corner tt --samples 20 -j 2`` on the uncommitted
   cell). At power-up sense_b sits low until the first inverter's P overtakes its N, near 0.36 V at
   tt, so the latch starts in its PG-high state, with the hysteresis switch closed and the pairs
   cut off. Eight units had lowered that state's threshold (the falling threshold) from 0.415 to
   0.406 V at tt, and sample 1 reached it first. Two N in series in the first inverter moved its
   crossing to 0.335 V, but the supply peak at ff_hot then read 51.4 pA. Stack units of L 1.8 (1d)
   lift both thresholds back by 10 mV instead (falling 0.415 V at tt), and 1d was kept.
2. *Units whose corners move least.* Among single devices at 0.45 V, wide and long P units move
   least from ss_cold to fs at 0 C (4.9 times for W 3 L 8 against 7.0 for W 1 L 1.5) and wide long
   N the least the other way. Wide P units also grow more from ss_cold to ff_hot than the N (566
   and 254 times for W 3 L 1.5 and W 3 L 8). A stack of four W 14 L 1.5 units against two N W 7 L 8
   (fs 0.410 and 0.338 V) and one of W 3 L 1.5 against two N W 3 L 8 (0.392 and 0.344 V), each with
   the hysteresis switch widened to match, rose at ff_hot and at sf and 70 C with no hysteresis at
   0.38 and 0.45 V, where the output stage lets go, so the stack was ahead of the bank from the
   start there. Units of W 1 L 4 against four N W 1 L 8 keep the CI balance but gain 5 mV at fs and
   0 C and nothing at 70 C (table). It was not kept.
3. *A stack mixing P and N units.* An N at W 1 L 1.5 with its gate and drain at VOUT, on top of the
   stack, adds its Vgs at the bank's current. That Vgs carries Vtn and cancels the bank's, so the
   trip follows the P threshold alone. With eleven N units it lies near 0.745 V at all three CI
   corners and falls 80 to 85 mV at fs, and at sf and 0 C PG never rises below 1.0 V. With three N
   units the stack ran ahead of the bank from the start, and PG rose at 0.37 to 0.40 V with no
   hysteresis. It was not kept.

**The fs leak.** ``ip/pg.spice`` now holds eight bank units and, beside them, two pairs of
pfet_01v8 W 0.42 L 0.18 in the stack's n-well, gates and sources at sense, returned to vss
through an nfet_01v8 W 0.42 L 4 switch whose gate is sense_b. The stack units are W 1 L 1.8.
Against a bank unit the pairs leak 7 to 15 times more at fs than at ff_hot and 13 times less at
tt, so they set the trip at fs and barely touch it elsewhere. The falling threshold at fs is
lower, because the pairs are cut off while PG is high (hysteresis 93 and 156 mV). At commit
6295e56, ``signoff sim signoff/lake_ember.toml pg --corner C --samples 20 -j 2``, one corner at a
time, and the code-block above with two runs at a time read:

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 12 12 12

   * - process, temperature
     - res/cap
     - vth_rise (V)
     - hyst_mv
     - ipg_max_pa
     - load_drop_mv
   * - tt, 27 C
     - nom/nom
     - 0.4578
     - 43.1
     - 0.91
     - 0.94
   * - ss_cold
     - high/high
     - 0.4586
     - 38.9
     - 0.09
     - 3.40
   * - ff_hot
     - low/low
     - 0.4699
     - 65.7
     - 15.0
     - 1.40
   * - sf, 0 C
     - nom/nom
     - 0.5424
     - 37.8
     - 0.62
     - 15.1
   * - sf, 70 C
     - nom/nom
     - 0.5198
     - 46.5
     - 13.9
     - 1.79
   * - fs, 0 C
     - nom/nom
     - 0.4442
     - 93.1
     - 0.49
     - 8.43
   * - fs, 70 C
     - nom/nom
     - 0.4780
     - 156.3
     - 33.3
     - 2.86
   * - ss, 70 C
     - high/high
     - 0.4403
     - 47.0
     - 12.5
     - 0.76
   * - ff, 0 C
     - low/low
     - 0.4746
     - 40.4
     - 0.13
     - 9.33
   * - ss, 0 C
     - low/low
     - 0.4586
     - 38.9
     - 0.13
     - 3.47
   * - ff, 70 C
     - high/high
     - 0.4693
     - 65.2
     - 46.4
     - 1.93

Every CI row holds on the nominal runs (PG low at most 4.8 mV, thresholds at the two rates within
0.60 mV, drop step at most 0.35 mV). Over the 20 mismatch samples the rising threshold spans
0.453 to 0.466 V at tt, 0.454 to 0.467 V at ss_cold and 0.460 to 0.479 V at ff_hot, and the
hysteresis is at least 37.8, 33.5 and 56.1 mV. The largest supply peak among the ff_hot samples
is 49.7 pA, and the fs, 70 C point draws 33 pA just before its trip, where the pairs carry most of
the bank's current. The as-built cell read 0.4610 V at ss, 0 C with low passives, and 0.4528 V
and 29.7 pA at ff, 70 C with high passives.

In the whole circuit's run from 200 mV (``signoff sim signoff/lake_ember.toml whole --corner C``
at the same commit, drawn core) PG rises once and never falls, with VOUT at 0.538 V at tt and
0.532 V at ff_hot (0.545 and 0.527 V in the CI run of commit c4e00ad). Not run with this cell:
a full sign-off, the whole run at ss_cold, mismatch at sf and fs, the model bench (whose detector
current law ``tb/model_pg.sp`` would fit again), and the extracted core's crossings. The supply
peak is read in the one time step in which PG switches, so a small change of the cell can move it
by tens of picoamperes. The figures above are those of the committed cell.

Hand-over
---------

The hand-over passes the store to the main converter's controller supply, VMAIN, once PG rises.
The switch is a tee of two P halves around a node mid, gated by one node, with its n-well on the
higher of VOUT and VMAIN. A latch in the VOUT domain closes it when PG rises and opens it again
when VOUT falls below about 0.3 V, or when a detector supplied from VMAIN sees VMAIN at about
1.35 V, which only a running converter can do. The detector is powered through a header from
VMAIN only while the switch is closed. Every device is a regular pfet_01v8 or nfet_01v8, except
an lvt N beside the VMAIN half, gated by close, which carries the sharing of the store into
VMAIN.

.. list-table::
   :header-rows: 1
   :widths: 18 40

   * - state
     - what holds it
   * - open, PG low
     - mid and close held at vss through close_b and pg_b, gate at the well, VMAIN sees only the
       VMAIN half's drain junctions and the lvt N, which holds almost no voltage
   * - closed
     - PG sets close through two P, a mirror of 32 leak units holds it, the lvt N on close
       carries the sharing, VMAIN within a millivolt of VOUT at tt with the 5 Gohm controller
   * - released, not started
     - vout_ok, a P against a leak unit, falls below about 0.3 V and pulls close to vss
   * - released, converter running
     - the comparator trips at about 1.35 V, a clamp holds VMAIN there and a long N stack pulls
       close down; close then stays at vss while the gate and VMAIN are high

The figures below are from ``signoff sim signoff/lake_ember.toml release --corner C -j 2`` at
commit 6325280 (the nominal run and 20 fixed-seed mismatch samples at each corner), where the
bench's converter drives 20 nA. VMAIN before PG and VMAIN against VOUT while closed have no row on
this bench.

.. list-table::
   :header-rows: 1
   :widths: 24 12 16 16 16

   * - figure
     - limit
     - tt, 27 C
     - ss_cold, 0 C
     - ff_hot, 70 C
   * - VMAIN at the release, samples
     - 1.21 to 1.5 V
     - 1.339 to 1.414 V
     - 1.401 to 1.463 V
     - 1.255 to 1.337 V
   * - current from VMAIN at 1.8 V, samples
     - at most 1 nA
     - 0.0030 nA
     - 0.00014 nA
     - 0.043 nA
   * - leak from VOUT while open, times Rout
     - at most 10 mV
     - 0.89 mV (0.72 pA)
     - 2.41 mV (0.034 pA)
     - 3.83 mV (44.9 pA)
   * - VMAIN before PG, samples
     -
     - at most 2.8 mV
     - at most 0.14 mV
     - at most 32.7 mV
   * - VMAIN against VOUT while closed, samples
     -
     - at most 0.90 mV
     - not judged
     - at most 0.021 mV
   * - closings, samples
     -
     - 1
     - 1
     - 1

At ss_cold VOUT after the sharing is 0.40 V and falls, so no sample is closed with VOUT above
0.40 V for the 2 ms that the measurement waits for the sharing to settle.

**One P switch leaked too much into VMAIN.** Single devices in scratch ``op`` decks on the kit's
combined models, with junction areas, gave 3.97 pA/um for a W 1 L 0.25 um pfet_01v8 at Vsg 0.40 V
with 20 mV across at ss and 0 C, against 0.44 pA/um off at ff and 70 C with 0.5 V across. A switch
wide enough for 100 pA within 20 mV at ss_cold (about 25 um) then leaks about 11 pA into VMAIN at
ff_hot, 55 mV on 5 Gohm. A wide device is worse, because in these models its threshold rises with
W: at W 25 um the on current at ss and 0 C falls to 0.26 pA/um. The ratio is best near W 0.6 to
0.8 um at L 0.25 um (about 11). The switch is now a tee of 12 units of W 0.6 and 10 of W 0.42,
and mid is held at vss while open, so the VMAIN half has almost no voltage across it and only its
drain junctions leak into VMAIN. The store half leaks into vss, which counts only against VOUT.

**The switch conducted into VMAIN while the store rose from 0 V.** In the first release runs at
tt, VMAIN reached 191 mV before PG, with VOUT near 0.19 V, because the switch's gate, pg_b and
close_b lagged VOUT by 50 to 150 mV where every P is weak. The PG inverter now has a strong P and
a long N, the mid pull-downs are W 4 um, and the gate is coupled to VOUT by 40 fF. VMAIN before PG
is now 2.0 mV at tt and 24 mV at ff_hot, where the faster ramp still lets the gate lag.

**A leak-referenced detector at 1.35 V is too slow at ss_cold.** A detector like pg, a P stack
against off N units, cancels the corners but carries femtoamperes at ss and 0 C, so at the
converter's ramp of about 0.8 V/ms it would trip some 0.5 V late. A sum of thresholds is fast but
spreads by about 0.25 V from ss_cold to ff_hot. The comparator is a P with its gate at VMAIN/2
against an N with its gate at VMAIN/4, both in weak inversion near the trip, so it trips at four
times (|Vtp| - Vtn plus a size term). DC sweeps with ideal taps over about 300 sizes at the three
corners found single devices near W 1 L 1.25 (P) against W 1 L 1 um (N) within 1.7%, and a narrow
P is needed because a wide one takes a higher threshold. Two repeated units of W 1 L 1.5 against
W 1.1 L 1.5 um now take the mismatch down: in 20 tt samples of earlier versions the release spread
with a sigma of 55 to 58 mV with one unit, and with two it is 19 mV.

**The taps were set by capacitance, not by the diodes.** The ladder's diodes carry femtoamperes
at VMAIN/4, so the MIM caps set the taps on every ramp and the gates of the comparator pulled half
up by about 5%. With the ladder caps equal, the release came at 1.46 V at ss_cold against 1.36 V
at ff_hot. The lower two caps are now sized so that the taps are 0.499 and 0.250 of VMAIN at ss
and 0 C and 0.498 and 0.248 at ff and 70 C on a ramp to 1.36 V (a scratch deck of the ladder and
comparator alone).

**Buffer stages after the comparator stalled VMAIN at ff_hot.** Inverters on the comparator's
output, even with their N limited by devices on VMAIN/4, sat half switched near the trip at
1.35 V and drew 5 to 14 nA. With the switch closed the store goes up with VMAIN, and at ff_hot
it sends (1.25 - 0.85 V)/85 Mohm, about 4.7 nA, back into the pump, so a 10 or 20 nA converter
stalled at 1.23 to 1.33 V and the switch never opened. The comparator now drives a clamp from
the detector's supply to vss (W 4 L 0.5 um), which holds VMAIN and the store at the trip by
taking the converter's current, and a stack of two W 0.42 L 2 um N from close to vss, which
carries a fraction of the clamp's current and pulls close down. No stage follows the comparator.

**A bounded hold could not follow the converter's ramp.** The hold mirrors a diode that carries
four leak units, eight times over, so the release never fights a strongly on P. At about 1.7 V/ms
it let close lag VOUT by 0.4 V at ff_hot, and the close_b inverter and the gate driver then drew 22
to 33 nA and stalled VMAIN. close is now coupled to VMAIN by 32 fF, which stays near 0 V until PG
rises. A P from the detector's supply to the comparator's output, gated by close, completes a
release once close starts to fall, and close is held at vss while the gate and VMAIN are both high.

**The latch jumped between states in one long time step.** At ss_cold the bench's step limit is
35 ms (tau/20), and after the resume ngspice took steps of tens of microseconds through the
converter's ramp. The latch then opened at VMAIN 1.14 V within one step. With the step held near
1 us the same circuit opened at 1.404 V. The bench now drives a small sine into an RC of its own
from 200 us before the converter starts, which holds the step near a microsecond for the ramp
only.

**One tt sample closed on the way up.** In the first mismatch run at tt, sample 6 closed with
VOUT at 0.29 V, before PG, and read a VMAIN of 499 mV before PG and a leak drop of 84 mV, because
the set path leaked into close while pg_b lagged VOUT. close is now held at vss through close_b
and pg_b while open and PG is low.

**The converter started before the switch had closed at ss_cold.** At ss_cold PG takes 3.5 ms to
go from 0.4 to 0.5 of VOUT, and in one sample the switch closed that late. With the converter at
5 ms after PG left its low band, it drove VMAIN through a switch still sharing, and the detector
released at 0.68 V. The converter now starts 10 ms after.

**The low-level release did not complete at ss_cold.** With the converter held off (the bench's
deck at commit 67c1af8 with its start moved out by 1000 s and its cap to 3 s), VOUT settled at
0.267 V and VMAIN at 0.041 V with the switch still closed 3 s after PG. The mirrored hold had
collapsed, but close was let down only by its leak unit, femtoamperes against 40 fF at ss and
0 C. A node vout_ok, a W 1 L 1 um P with its gate at vss against a leak unit, now falls below
about 0.3 V and pulls close to vss through an N. The same run at commit 6325280 opened at 0.276 V,
closed again when PG rose and opened at 0.290 V, and the store charged again each time. tt and
ff_hot were not run this way, because there the store behind Rout holds VOUT at 0.68 and 0.84 V
against the 5 Gohm controller.

**Other converter currents.** The same bench at commit 6325280 with 10 nA released at 1.361,
1.409 and 1.280 V at tt, ss_cold and ff_hot, and with 100 nA at 1.430, 1.509 and 1.335 V (copies of
the nominal runs' decks with the current changed). At 100 nA and ss_cold the comparator's delay
at 8 V/ms takes the release past 1.5 V.

**The skewed corners.** The bench at sf and fs, 0 and 70 C, run once at commit 6325280 through
``lake_ember.run.simulate("release", process, temp, 0.2)``, misses as the detector does, since
both trips follow |Vtp| - Vtn. At sf the comparator trips above 1.8 V: the switch never opens, VOUT
reaches 1.8 V at 0 C (10.5 nA from VMAIN) and 1.52 V at 70 C, and at 0 C the switch closes twice.
At fs it opens at 1.219 V at 0 C and at 0.963 V at 70 C, where VMAIN also reaches 104 mV before
PG. The leak drop reads 9.0 mV at sf and 0 C and 1.1 mV at sf and 70 C. At fs PG rises below the
bench's hold at 0.42 V, so there is no leak figure.

**What moves the release at sf and fs.** In weak inversion a device's current goes as
exp((Vgs - Vt)/(n phi_t)), so when two paths of devices are balanced against each other the
thresholds enter only as the average threshold of one path less that of the other. Two paths of
P alone, or of N alone, cancel the thresholds completely and leave n phi_t times the log of a
size ratio, which rises with absolute temperature. A P path against an N path leaves a multiple
of |Vtp| - Vtn. The comparator's multiple is four, set by the taps, and that is what the skew
moves: single W 1 L 1.5 um devices at 100 pA, in scratch DC decks on the kit's combined models,
read |Vtp| - Vtn of 0.326 V at tt 27 C, 0.336 V at ss 0 C and 0.308 V at ff 70 C, but 0.428 and
0.382 V at sf 0 and 70 C and 0.262 and 0.215 V at fs. The comparator alone, with ideal taps at
VMAIN/2 and VMAIN/4 and its clamp drawing 10 nA as the trip, reads 1.35, 1.35 and 1.31 V at the
CI corners, 2.09 and 1.80 V at sf 0 and 70 C and 1.04 and 0.88 V at fs. On the bench the rest of
the cell (the hold against the release stack, and the comparator's delay on the ramp) adds 0.03 V
at tt and 0.18 V at fs and 0 C (1.219 V). The ladder hardly moves. With the ladder and the
comparator alone on a ramp from 0 to 1.8 V in 1 ms, the taps read 0.497 to 0.506 and 0.245 to
0.255 of VMAIN at 1.35 V over the seven points, which shifts the trip by 5% at most.

A least-squares fit over the seven points shows what a trip would need. With only |Vtp| - Vtn
and a term in absolute temperature, which is all a weak-inversion balance can give, the best trip
still spans 1.20 to 1.51 V, outside 1.21 to 1.5 V with no room for mismatch, and the best
choice that keeps 50 mV of margin at the three CI corners meets only two of the four skewed
points. A weighted sum of |Vtp| and Vtn plus a term in temperature would hold the seven points
within 31 mV, but a sum of thresholds needs devices in strong inversion at a set current, which
this cell does not have.

The low-level release is also a P against an N. With VOUT swept in the same scratch decks,
vout_ok (the W 1 L 1 um P against its leak unit) crosses VOUT/2 at 0.310, 0.328 and
0.277 V at the CI corners, 0.416 and 0.352 V at sf 0 and 70 C and 0.253 and 0.189 V at fs. At
sf and 0 C that is close to where PG rises.

**Three attempts at the skewed corners.** Each attempt below changes only the comparator. The DC
figures are VMAIN where the clamp draws 10 nA in the scratch decks. The bench figures are from
copies of commit b9f8eb2 with the comparator replaced, run with
``lake_ember.run.simulate("release", process, temp, 0.2)`` at sf and fs and with ``signoff sim
signoff/lake_ember.toml release --corner C --samples 0 -j 2`` at the CI corners. The cell at
b9f8eb2 itself reads within 3 mV of the figures above for commit 6325280.

1. *Like devices, a P against a P.* The P on VMAIN/2 was set against eight of the same P on
   9/16 of VMAIN, whose current an N mirror takes to sense, so both thresholds are |Vtp|. With
   ideal taps this cancels the skew at 0 C (1.074 V at ss, 1.104 V at sf, 1.070 V at fs), but
   the trip is a log of the size ratio and so rises with temperature (1.904 V at tt 27 C), and at
   70 C the devices reach moderate inversion and the clamp never draws 10 nA up to 2.2 V. The
   ladder would also need a tap at 9/16. It was not put into the cell.
2. *A stack of like diodes against a like leak.* A P diode and an N diode (W 1 L 1 um) from hv
   to sense, against an N (W 1 L 4 um) with its gate on VMAIN/4. The trip is then two times
   |Vtp| - Vtn plus the N diode's body effect and a log of sizes, which cancels most of the skew
   but falls steeply with temperature. In DC it read 1.484, 1.656 and 1.234 V at the CI corners,
   1.732 and 1.346 V at sf and 1.538 and 1.200 V at fs. A stronger leak or longer diodes moved
   the whole trip up (1.77 to 2.16 V at ss 0 C), and ss 0 C stayed 0.29 to 0.47 V above ff 70 C.
3. *A smaller multiple.* The comparator's two N were given a P diode (W 1 L 1.5 um) under their
   sources, which brings the multiple of |Vtp| - Vtn down from four to about four thirds, but the
   size term cannot then carry the trip up to 1.35 V. In DC, with the P diode at W 0.42 or 4 um,
   it tripped at 0.6 V or below at every 70 C point and at 0.874 V at most (sf 0 C).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14 14

   * - release (VOUT peak)
     - sf, 0 C
     - sf, 70 C
     - fs, 0 C
     - fs, 70 C
     - tt, 27 C
     - ss_cold
     - ff_hot
   * - cell at b9f8eb2
     - never (1.800 V)
     - never (1.519 V)
     - 1.219 V
     - 0.966 V
     - 1.378 V
     - 1.435 V
     - 1.296 V
   * - 2, diode stack against a leak
     - 1.479 V (1.486 V)
     - 1.151 V
     - 1.360 V (1.367 V)
     - at the store's level
     - 1.286 V
     - 1.503 V (1.510 V)
     - at the store's level
   * - 3, P diode under the N
     - 1.360 V
     - at the store's level
     - 1.180 V
     - at the store's level
     - 1.138 V
     - 1.290 V
     - at the store's level

"At the store's level" means that the switch was open before the converter started (VOUT at
0.85 to 0.86 V), so the bench reads no release. The current from VMAIN at 1.8 V was at most
0.12 nA wherever the switch opened, and VMAIN before PG did not change with the comparator
(7.4 to 7.6 mV at sf and 0 C, 103.8 mV at fs and 70 C), since the comparator has no supply until
the switch closes, so the 103.8 mV at fs and 70 C stays a miss of its own.

Attempt 2 was the best, since it met the release band at sf and at fs at 0 C, against fs at 0 C
alone for the cell at b9f8eb2. With 20 mismatch samples at the CI corners (``signoff sim
signoff/lake_ember.toml release --corner C -j 2`` on the same copy) it read 1.233 to 1.339 V at
tt, 1.475 to 1.539 V at ss_cold with 11 samples above 1.5 V, and opened at 1.051 V or below in
every ff_hot sample (10 of them at the store's level, 10 at 1.008 to 1.051 V). It loses
two CI rows and so was not kept. No attempt met the goal at more skewed points while keeping
every CI row, so the cell stays as it is. A release level that holds at sf and fs needs a
reference that is not a weak-inversion balance, for example a sum of thresholds at a current
set in strong inversion and corrected in temperature.

**The planted fault.** handover_well_at_vout gives the switch units their n-well from vout. On a
patched copy of commit 6325280 the current from VMAIN at 1.8 V read 0.60 nA at tt, 0.014 nA at
ss_cold and 6.91 nA at ff_hot (``signoff sim ... release --corner C --samples 0``), so the
reverse-current row fails at ff_hot.

**The whole chain from 0 V.** The handover bench (``tb/handover.sp``) runs lake_ember from 0 V at
200 mV with VMAIN on 2 pF and 5 Gohm, and starts the converter once VMAIN has stayed above 0.3 V
for 2 ms (1.5 ms at ff_hot), so the start follows the closing itself and not PG, whose rise is slow
at ss_cold. Four faults of the bench came up on the way, with the cell of commit 67c1af8 and later:

* Gear integration, chosen first against ringing, shrank the step after the release at tt until
  the run stalled: a copy of the tt deck ended at 29.0 ms in 141 s and had not reached 29.5 ms
  after 8 minutes, while the same deck with the trapezoidal rule reached it in 115 s.
* With the trapezoidal rule, a one-sided 1 kohm clamp at 1.8 V on VMAIN and the capacitances at
  the vmain pin rang from step to step, by up to 900 nA in the pin's current, decaying over
  milliseconds. The converter's current now falls smoothly near 1.8 V (15 nA times 1 - tanh of
  the excess over 1.75 V in 25 mV), and the reverse current is the trapezoidal mean between sample
  points, which gives back the charge of every step, where a mean with interpolated ends read up
  to 6.8 nA: the tt run read 0.0017 nA against 0.083 nA.
* At ss_cold PG rises in the chain with VOUT at 0.50 V, so the shared store sits at about 0.42 V,
  above 0.40 V, where the closed switch must hold VMAIN within 20 mV. Judged 0.2 ms after the
  closing, the ss_cold run read 316 mV, still the sharing, with a switch of 282 Mohm. The switch
  is judged from 1 ms after the closing, and it now has 18 store-side and 15 VMAIN-side units in
  place of 12 and 10, because 282 Mohm times the controller's 84 pA is 24 mV. On the release bench
  (``signoff sim signoff/lake_ember.toml release --corner C --samples 0``, working tree after commit
  b9f8eb2) the wider switch reads 180 Mohm at ss_cold, a leak drop of 1.16, 2.82 and 5.40 mV at tt,
  ss_cold and ff_hot, and VMAIN before PG of 41 mV at ff_hot, where the bench's faster ramp lets
  the gate lag.
* With a delay of 3 ms at ss_cold the run took 17 minutes against 4 minutes at 2 ms, for about
  the same number of points, and read the same closed-switch drop (12.4 mV) and release
  (1.452 V). The delay is 2 ms there.

**The sharing was slower on a 10 pF store.** The chain bench's store was 11.2 pF of MIM at
ss_cold. On the ideal 10 pF the store shares down to about 0.40 V there, the switch's gate drive
is VOUT itself, and 1 ms after the closing the sharing was not over: the bench read 23.3 mV
across the closed switch (``signoff sim ... handover --corner ss_cold`` on commit e6896ca, cut at
122 periods). A deck of the hand-over alone at ss_cold, closing at 0.494 V on 10 pF with 2 pF and
5 Gohm on VMAIN, and the release bench (``signoff sim ... release --samples 0``) on copies of
that commit gave, for each number of store-side and VMAIN-side units:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - units
     - VMAIN - VOUT 1 ms after closing, ss_cold
     - leak drop, release bench, ff_hot
     - release, release bench, tt
   * - 18 and 15
     - 50.8 mV
     - 5.40 mV
     - 1.379 V
   * - 24 and 20
     - 16.5 mV
     - 6.97 mV
     - 1.041 V
   * - 27 and 15
     - 29.4 mV
     -
     -
   * - 36 and 15
     - 20.9 mV
     -
     -
   * - 27 and 20
     - 13.1 mV
     - 7.72 mV
     - 1.378 V
   * - 30 and 18
     - 14.7 mV
     - 8.46 mV
     - 1.379 V
   * - 27 and 23
     - 9.3 mV
     - 7.76 mV
     - 1.378 V
   * - 36 and 30
     - 3.9 mV
     -
     -

Both halves set the current, and the leak drop follows the store half. With 24 and 20 units the
latch opened at 1.041 V at tt, inside one step of 111 us on that bench's ramp, so that size was
not kept. The switch now has 27 and 23 units. On the release bench with 20 mismatch samples it
opens at 1.317 to 1.413 V at tt, 1.393 to 1.466 V at ss_cold and 1.223 to 1.338 V at ff_hot,
with at most 0.084 nA from VMAIN at 1.8 V, and VMAIN reaches 70 mV before PG at ff_hot on that
bench (42 mV before), where no row holds it.

**The chain bench at ss_cold ran for more than 30 minutes.** On the 10 pF store PG rises at
ss_cold about six periods earlier, so the count left more of the bench's microsecond steps after
the converter's start. A run that ended one period after the start took 15 minutes (292,624
Newton iterations for 16,279 points), and with the count of 256 edges the run did not end within
sign-off's 30 minutes. The steps were the cost. The deck cut at 1.2215 s, 0.9 ms into them, had
not ended after 15 minutes, while with the pace sine at 50 us in place of 20 us, or with no pace,
it got there in 3.7 minutes. The pace is now 50 us (steps near 7 us), and the run ends 2 ms after
the converter starts, or on its count. At ss_cold the bench then takes 2.8 minutes and reads a
closed drop of 4.5 mV, a release at 1.454 V and 0.00006 nA from VMAIN at 1.8 V (``signoff sim
signoff/lake_ember.toml handover --corner ss_cold`` on commit be63188).

**The widened switch starved the store at ss and 70 C.** The switch of 27 and 23 units, chosen
above for the closed drop on the 10 pF store, left VOUT at 0.443 V after 300 periods at ss and
70 C from 200 mV, where the ring's period is 267 us and the pump's Rout about 1.8 Gohm, and PG
never rose (``signoff sim signoff/lake_ember.toml whole --corner ss_cold --at vdd=0.2 --at
temp=70`` on commit 842e30c). The same run on a copy with 18 and 15 units read 0.653 V. While open, each
store-side unit passes about 1.1 pA from VOUT into mid at ss, 70 C and 0.45 V (an ``op`` deck of
the hand-over alone: 27.5 pA in all with 18 and 15 units, 39.4 pA with 27 and 23). No CI run
covered that corner, because the three corners and ff at 0 C leave it out. The row
whole_vout_300_ss_hot now runs the whole bench there; its first pass at the 0.256 us of 70 C
finds no six periods, the 5 ms pass finds the period, and the counted pass runs at 5.3 to 5.7 us,
in about 4 minutes. On the release bench (``lake_ember.run`` with typical passives) the wider
switch also moved the skewed corners:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - release bench figure
     - 18 and 15 units
     - 27 and 23 units
   * - VMAIN before PG, fs 70 C
     - 157.4 mV
     - 199.5 mV
   * - current from VMAIN at 1.8 V, fs 70 C
     - 0.170 nA
     - 0.254 nA
   * - leak drop, fs 0 C
     - 36.3 mV
     - 53.1 mV
   * - release, fs 0 C and 70 C
     - 1.219 and 0.966 V
     - 1.219 and 0.966 V

The switch is back to 18 and 15 units. That brought back the closed drop at ss_cold:
23.3 mV across the closed switch in the chain bench (at most 20 mV).

**The chain bench's pace let the converter start inside one step.** With the switch of 18 and 15
units the chain bench at ss_cold did not end within sign-off's 30 minutes. With stronger switches
it read the switch as open when the converter started: one step of 211 us, the step limit at
ss_cold, went from VMAIN at 0.39 V to 1.68 V with the release inside it. The pace sine of 50 us
from 0.2 ms before the start did not hold the step down, because steps of 150 to 210 us alias it:
with a lead of 0.5 ms the steps shrank only from 211 to 137 us before the start. A second sine of
1 ms from 1 ms before the start now brings the steps down first, and the 50 us sine from 0.3 ms
before it holds them near 7 us. The run of 18 and 15 units at ss_cold then took 146 s and read
the 23.3 mV above, with the release at 1.450 V.

**The VMAIN half limits the sharing.** A deck of the hand-over alone at ss and 0 C, closing at
0.494 V on 10 pF into 2 pF of MIM and 5 Gohm, shows that mid rises to within about 20 mV of VOUT
once the gate falls, while VMAIN rises slowly: the VMAIN half, its gate at vss and VMAIN starting
at 0 V, carries only its weak-inversion saturation current, so nearly all of the store's 0.49 V
sits across it. 1 ms after the closing VMAIN was 62.7 mV under VOUT in that deck (12.3 mV with 27
and 23 units), and 3 ms after it 7.5 mV, the settled drop at 84 pA. Wider units on the store side
pass more current from VOUT while open, and wider or shorter ones on the VMAIN side raise the
leakage that the skewed corners read. The attempts, each on the chain bench at ss_cold with the
two-step pace, the whole bench at ss and 70 C and the release bench at fs, typical passives:

1. The VMAIN half at L 0.15 um. The closed drop read 3.7 mV and VOUT at ss and 70 C 0.684 V, but
   at fs and 70 C VMAIN before PG rose to 186.6 mV and the current from VMAIN at 1.8 V to
   0.305 nA. Not kept.
2. The VMAIN half as 15 units of two W 0.42 fingers that share their VMAIN drain, twice the width
   for the same junction on VMAIN. The closed drop read 9.9 mV (that run had a single pace sine,
   so its release was not read); at fs and 70 C VMAIN before PG read 176.4 mV and the current
   from VMAIN 0.219 nA. Not kept.
3. Attempt 2 with lvt mid pull-downs, which hold mid at vss from a lower VOUT. The closed drop read
   6.0 mV with the release at 1.446 V, and VOUT at ss and 70 C 0.640 V; at fs and 70 C VMAIN before
   PG fell to 106.6 mV, but the current from VMAIN rose to 0.227 nA. An ``op`` deck at fs and
   70 C with VMAIN at 1.8 V and VOUT at 0.966 V shows why: once released mid floats near VMAIN
   (1.780 V with 18 and 15 units), and the current runs from mid through the store half into
   VOUT (8.7 pA a unit). A stronger VMAIN half lifts mid and that leak with it. Holding mid at
   vss once released instead put 1.8 V across the VMAIN half, which then leaked 1.56 nA. Not kept.
4. An lvt N beside the VMAIN half, from mid to VMAIN, gated by close. While the store shares, close
   rides above VOUT on its coupling to VMAIN, and the N carries the current while VMAIN is low.
   While open mid is held at vss and VMAIN waits near it, and once released close is at vss with
   mid near VMAIN, so while off the N holds almost no voltage. In the deck of the hand-over alone
   the drop 1 ms after the closing read 40.7 mV with W 4, 31.0 mV with W 10 and 26.7 mV with W 20,
   each wider N slowing the latch through close, and 50.2 mV with a regular N of W 10. The chain
   bench at ss_cold with W 4 had not ended after 16 minutes and was stopped. With W 10 at L 0.15 um
   the chain bench at ss_cold reads 16.3 mV with the release at 1.454 V, VOUT at ss and 70 C reads
   0.686 V, and at fs the release bench reads 156.6 mV before PG and 0.172 nA from VMAIN at 70 C, a
   leak drop of 36.3 mV at 0 C, and releases at 1.220 and 0.966 V. Kept.

The N also passes charge from mid to VMAIN early in the ramp, while VOUT is still too low for the
pull-downs to hold mid: VMAIN before PG on the release bench reads 9.6 mV at tt and 58.4 mV at
ff_hot against 3.2 and 41.8 mV with the bare tee, and 13.0 mV at sf and 70 C against 5.8 mV. No
row is set on that bench; in the chain bench, whose row holds it to 50 mV, it reads 7.4 mV at tt
and 27.8 mV at ff_hot. (Figures of attempt 4 from ``signoff sim`` of the whole, handover and
release benches and ``lake_ember.run`` of the release bench on the working tree after commit
842e30c.)

Model
-----

The model is fitted at 0 and 70 C of the corner's process, with the pump at 0.12 and 0.30 V, and
judged at 0.20 V at every corner, at 0.15 V at tt, and at 27 C through the ring period at tt.
Every fitted value is a straight line in temperature between the two fits, or a power of
absolute temperature for the currents and the ring's scale. The notes below are the failures
met on the way there.

**Ideal clocks overstate the pump.** A pump fitted from clean bench clocks read 100 to 150 mV above
the whole circuit, because the real buffer's edges and swing cost output. The pump was then
fitted from a 300-period run of ring_core driving it, which cost as much as a whole run. The
pump is now driven alone by one period of clk and clkb taken from the ring run at the same input
and temperature (in which the pump hangs on the clocks) and repeated, which takes seconds. At tt,
27 C and 200 mV that pump alone reached 0.852 V after 300 periods against 0.841 V in the whole
circuit (diagnostic run at commit b9c75b7), so the captured clocks still overstate it by about
11 mV, because the real clocks sag a little more while the store charges.

**A single exponential misses the ring between its fit points.** Fitted through 0.12 and 0.30 V,
f = f_ref exp(VIN/(n phi_t)) read 16% low at 0.20 V at tt, because the ring leaves weak inversion
above about 0.2 V. The law is now f = f_s ln(1 + exp((VIN - v_t)/(2 n phi_t)))^2, the EKV form,
fitted through 0.12, 0.25 and 0.30 V. Checked on the ring runs of the clean-clone CI run of
commit f456cf6, it falls within 1.3% at tt, 2.4% at ss_cold and 0.5% at ff_hot at 0.15 and
0.20 V, which were not fitted.

**The pump's gain is not a straight line in VIN.** With gain, cf_eff and v_sat each a straight
line between 0.12 and 0.30 V, the model reached 0.554 V at tt and 200 mV against 0.839 V on the
transistors. Pump runs at 27 C (diagnostic run at commit b9c75b7) fitted gains of 0.626, 0.740,
0.818 and 0.842 at 0.12, 0.15, 0.20 and 0.30 V: the loss falls off exponentially as the
switches' drive grows. The gain is now gain_max - gain_loss exp(-VIN/(n_switch phi_t)) through
the two inputs. With the ring law's n in that place, ff_hot read 39.9 mV high at 200 mV and
42.6 mV at 150 mV, because the ring's n comes out near 1.0 at ff, where the ring runs in moderate
inversion. The switches' slope factor n_switch is now set to 1.5, a usual weak-inversion value
for the kit's lvt devices, since two inputs can fit only two values. At tt it gives 0.744 and
0.817 at 0.15 and 0.20 V, against the 0.740 and 0.818 fitted there.

**The phase count started at 10^8 periods.** The phase node's operating point is the frequency
over its 1 pS leak, and with the new law the frequency at VIN = 0 is no longer exactly zero, so
the model run stopped on its period count at once. The model deck holds phase at 0 V for the
operating point.

**An aborted transient read as a stopped ring.** ngspice ends a transient with "Timestep too
small" and still exits with 0, so a ring run that had aborted was read as a ring that does not
start. Every run made through the project's runner now fails on that message.

**The store is not 10 pF.** With the pump fitted into an ideal 10 pF, ff_hot read 12 mV off,
because the MIM store is 8.9 pF at the low-cap corner. The model bench measures the store at each
fit temperature and fits into it.

**The model's input charge.** The model used to draw f c_ring VIN + g_ring VIN for ring_core,
with c_ring fitted through the ring runs at 0.12, 0.25 and 0.30 V. Their charge a period per
volt is far from constant. At tt it is 4.5, 3.5 and 4.3 pF at 0 C and 8.7, 7.2 and 10.0 pF at
70 C, and the fit, which weighs the points by their current, took 4.2 and 9.5 pF from the 0.30 V
points. A straight line between those gives about 5.9 pF at 27 C, where the core draws 3.05 pF a
volt at 0.2 V once the store is full. The model therefore read 416.3 pC against 220.8 pC at tt,
and 1206.4 pC against 709.9 pC at ss_cold, whose temperature is a fit temperature.

We looked for the parts of that charge in copies of tb/model_ring.sp on the extracted core, with
the core's supply split into the ring, the buffer and the rest, and the bodies of all N devices
on a meter of their own. They ran at tt at 0, 27 and 70 C from 0.12 to 0.30 V, at ss and 0 C and
at ff and 70 C, on the netlists of the model benches of commit cbe4961. Besides the switched
capacitance, four parts showed:

- Forward-biased body junctions. Every N sits in a p-well tied to VIN, so its junctions to the
  nodes at vss are forward biased by VIN. Their current rises e-fold every 1.3 phi_t at 0, 27
  and 70 C, and much of it flows in the N dummies. At tt and 0.2 V it is 0.17 nA at 0 C,
  0.31 nA at 27 C and 11.2 nA at 70 C, and at ss_cold, where a period lasts 9.2 ms, it carries
  1.6 of the core's 2.3 pC a period. From 27 to 70 C it rises with a junction's bandgap
  activation, but from 0 to 27 C it hardly moves. One lvt N with its body 0.2 V above the
  rest carries 14, 7.9 and 3.7 pA at 0, 27 and 70 C even with no junction area entered (DC runs
  of one device at tt). A power of T between the fits reads the body current three times too
  high at 27 C.
- Crowbar in weak inversion. Against the switched charge it falls as exp(-VIN/(2 n phi_t)), so
  it grows with temperature and shrinks with VIN.
- Leakage over the long periods at low input. With the crowbar it adds about 2.3 pF a volt at
  0.12 V to the charge at 0.30 V, at tt and 27 C and without the body current.
- The pump's own charging. In the periods that a ring run reads, the pump is still charging its
  output and its own nodes, and its clocks draw that charge from the core, up to 15% of the
  core's charge (at ff, 0 C and 0.30 V). The model then added the pump's share a second
  time through (stages + 1) i_out.

The core's current is now

.. code-block:: text

   I = f VIN (c_ring + c_cross exp(-VIN/(2 n_ring phi_t))) + i_off (1 - exp(-VIN/phi_t))
       + i_body (exp(VIN/(n_body phi_t)) - 1)

with n_ring from the ring law and n_body set to 1.3, since the ring runs cannot pin it down. At
each fit temperature the four values go through the three running ring points and the stopped
one at 0.06 V, each point counted by its relative error and no value below zero. c_ring and
c_cross are straight lines in T and i_off is a power of T. The body current is
i_body_flat + i_body_junction (T/T_hot)^(3/n_body) exp(v_gap/n_body (1/phi_hot - 1/phi_t)) with
v_gap 1.12 V, a flat part that carries the cold fit plus a junction part that carries the rise to
the hot one. The ring deck now also reads the pump's input current, as the rest of what vsupply
delivers, and the bench takes as the core's charge a period the value at zero pump charge of a
straight line through the ten periods it reads, with the slope held between 0 and the stage
count. At tt, 27 C and 0.2 V that reads 0.611 pC a period in a diagnostic ring run, and the model
bench's whole run draws 0.610 pC a period once the store is full. A meter of the pump's own in
the ring deck moved the time steps, and with them the captured clocks and the pump fit, so the
current is read from vsupply instead. The fit adds no block run, and every ring run keeps its
passes and its time points.

The figures below are from ``signoff sim signoff/lake_ember.toml model --corner C -j 1`` on
commit cbe4961 (before) and on commit 0867420 (after). Each corner's bench also ran at 0.15 V,
since --corner takes model_agreement_150mv there too. The row model_input_charge holds the error
at 0.2 V to 20% at every corner. Neither 0.15 V nor 0.2 V nor 27 C enters the fit.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 14 14 14

   * - corner
     - VIN
     - qin_pc_model, before and after
     - qin_pc_transistors
     - qin_error_pct, before and after
     - vout_error_mv, before and after
     - period_error_pct, before and after
   * - tt
     - 0.2 V
     - 416.27, 220.48
     - 220.81
     - 88.5, 0.15
     - 10.951, 10.934
     - 3.1309, 3.1309
   * - ss_cold
     - 0.2 V
     - 1206.4, 714.54
     - 709.88
     - 69.9, 0.66
     - 2.0275, 2.0293
     - 0.8549, 0.8549
   * - ff_hot
     - 0.2 V
     - 432.16, 394.39
     - 388.09
     - 11.4, 1.62
     - 4.0369, 4.0443
     - 0.4527, 0.4527
   * - tt
     - 0.15 V
     - 309.94, 196.34
     - 196.72
     - 57.6, 0.20
     - 6.4439, 6.4383
     - 3.0748, 3.0748
   * - ss_cold
     - 0.15 V
     - 902.14, 506.35
     - 505.08
     - 78.6, 0.25
     - 0.7090, 0.7089
     - 1.3265, 1.3265
   * - ff_hot
     - 0.15 V
     - 317.87, 390.27
     - 391.75
     - 18.9, 0.38
     - 3.4232, 3.4135
     - 0.1286, 0.1286

At tt part of the agreement is a cancellation. The model's core draws 0.595, 2.223 and 1.202 pC
a period at 0.2 V at tt, ss_cold and ff_hot, against 0.610, 2.223 and 1.207 pC on the
transistors once the store is full (the whole runs of the same benches). The rest of the model's
charge, the pump's share, reads 4.1, 4.5 and 7.8 pC high. While the store charges, the
transistors' core draws 2.8 (tt and ss_cold) and 2.2 (ff_hot) times the pump's input charge on
top of its own, where the model takes four times its output current. At tt the 4.4 pC that the
core reads low and the 4.1 pC that the pump's share reads high leave 0.3 pC.

Both inputs of a bench took 5 min 21 s, 6 min 2 s and 5 min 47 s at tt, ss_cold and ff_hot
before, and 7 min 20 s, 8 min 26 s and 6 min 59 s after, on a machine whose load from other
work varied. Run back to back at tt and 0.2 V alone (``--at vdd=0.2``), the bench of commit
cbe4961 took 291 s and that of commit 0867420 took 267 s.

**A planted pump fault that ngspice could not finish.** The first circuit fault for the model's
own VOUT row drew every pump stage's input switches at a tenth of their width. Its pump alone
reached 0.650 V at 0 C and 0.537 V at 70 C after 300 periods at tt and 200 mV, but in the model
bench at ff_hot its ring_core run at 70 C and 0.25 V had not finished after 44 minutes. Faults
with one stage's flying capacitors at a quarter of their size, or with its clkb pin on clk,
ended in "Timestep too small" at that stage's well diode. A half-size flying capacitor in one
stage ran, but lowered VOUT after 300 periods by only 29 mV at tt, which the 0.60 V row cannot
see. The fault now enters the pump's clk wire load as 10 pF for 10 fF. Its ring runs take about
a minute, and the pump alone on its clocks reached 0.396 V at ff, 70 C and 200 mV after 300
periods (diagnostic runs on the cells that sign-off extracted at ff_hot).

**The model's sweep.** ``make model``, run on the tree that became commit f266c9b, fits the model at tt from the extracted
core and prints VOUT after 300 periods and the time to charge 1 nF to 0.6 V. At 27 C it reads
0.406 V at 0.12 V, 0.828 V at 0.20 V and 1.273 V at 0.30 V, and 1 nF reaches 0.6 V in 2.15 s
from 0.20 V. Below about 0.15 V at 27 C, and below about 0.17 V at 70 C, V-infinity lies under
0.6 V and the store never gets there. The schematic core could not be used for the fit, because
its five equal stages sat at their equilibrium in the ring run at 0.12 V and 70 C.

**The 10 pF clk load cannot be simulated at ss_cold.** In the clean-clone CI run of commit
e6a2410 the fault pump_clock_load_10p brought the model's own VOUT after 300 periods to 0.520 V
at tt and 0.435 V at ff_hot, but the faulty copy's ring_core run at ss, 70 C and 0.30 V ended in
"Timestep too small" at the buffer node a2, so sign-off counted the fault as not caught. It stays
listed until a slip is found that ngspice finishes at every corner.

**The model bench outran CI.** In the clean-clone CI run of commit f456cf6 the bench at tt was
still in a near-threshold ring run of its start-up bisection after 50 minutes. In the CI run of
commit c400155, with a two-step bisection, model_agreement read 840.7 mV at tt, which is the
model reading 0 V after fewer than 300 of its periods. That run's logs were not kept, so its
cause was not read. The bisection is gone. The start-up input is now only bracketed, between a
dead run at 0.06 V and the running one at 0.12 V at each fit temperature, which places it no
closer than 30 mV. The start-up inputs measured on the transistors (``make vmin``) stand in the
datasheet instead. A model bench now runs eight ring runs, four pump runs of seconds and the
transistors' whole run beside them.

**Coarse passes cost more than fine ones.** In the clean-clone CI run of commit e6a2410 the model
bench's ring run at ss, 0 C and 0.30 V took 1756 s, and set the sign-off's length twice, in the
rows and in the fault reruns. Run alone, its first coarse pass (5 ms step limit against a 1.06 ms
period) took 2471 time points and 67012 Newton iterations, 27 a point, and neither gmin, abstol,
vntol, rshunt nor itl4 changed that count much; at steps far above the ring's edges each point
needs many iterations. At tt and 0 C the ring run at 0.12 V took 267 s in a pass at 2.7 points a
period and 33 s in the pass after it at 50 (``signoff sim ... model`` on a copy of the working
tree after commit 3c4f5a7, three benches at once). A ring run now starts at 1/50 of the period
that ring had at its process, temperature and input in the run of commit e6a2410, for 20 such
periods, and reads 16 periods after the ramp; a pass with fewer than 40 points a period or fewer
than 16 periods is run again from the period it found. The period is steady from the first
period at every fit point of that run (ss, 0 C, 0.30 V: 1064 us in the first period, 1061 us in
the last), so 16 periods read it as well as 50. The ring run at ss, 0 C and 0.30 V then took
227 s, every fit run at tt, ss and ff ended in its first pass, and model_agreement read 9.6 mV
at tt and 5.4 mV at ff_hot, against 13.4 and 4.2 mV before (same copies). The dead point at
0.06 V has no period to start from; its coarse pass takes 1000 steps over 20 s. A bench whose
fit or whole run fails now ends its other runs at once: the faulty copy of pump_clock_load_10p
stopped at ss_cold after 126 s instead of running its whole run on.

**The 10 pF clk load still cannot be simulated at ss_cold.** With the ring runs above, the faulty
copy's ring_core run at ss, 70 C and 0.30 V ends in "Timestep too small" 13 us after the ramp,
now at the well diode of the pump's first stage (``signoff sim ... model --corner ss_cold`` on a
patched copy of the working tree after commit 3c4f5a7). The fault stays in, listed.

In the clean-clone CI run of commit a238672 the same run ended the same way, 13.2 us after the
ramp, with the internal node of the first stage's p-well diode. The faulty clk hardly moves
there, clkb has just fallen, and out1 sits at 0.069 V under VIN at 0.30 V, so the p-well to deep
n-well junction is forward biased by 0.23 V. That pass failed again at the same point with Gear
integration, with a step limit four times smaller, with gmin and abstol at 1e-15, and with the
diode entered at 1e-12 or 1e-6 um² of area for the 1e-9 it has; it ran through with both well
diodes left out (the run's deck on a patched copy of commit a238672, one change at a time). The
well diodes belong to the design, so the fault stays listed.

**A second circuit fault for the model's own VOUT.** pump_flying_caps_half draws every pump
stage's flying capacitors with the side of half their area, 8.56 um for 12.1 um, which lightens
the clocks' load instead of adding to it. On patched copies of the same tree the model's own VOUT
after 300 periods read 0.716 V at tt and 0.566 V at ff_hot, under the 0.60 V row, against 0.697
and 0.529 V on the transistors, so the model follows the slip (``signoff sim ... model --corner
C``, tt in 314 s and ff_hot in 262 s with two benches at once). ss_cold was not run before CI.

Benches
-------

**Points a period against CI time.** The counted passes ran at 100 points a period in the ring
benches and 50 in the 300-period runs. The ring bench at 50 points read a swing of 0.8492 at
ff_hot and 0.9859 at ss_cold against 0.8493 and 0.9883 at 100 points, and the whole bench at 30
points read 0.8391 V and 221.3 pC at tt against 0.8407 V and 220.9 pC at 50 points, in 252 s
instead of 375 s (``signoff sim`` on copies of commit d2013be for the ring and c400155 for the
whole bench, with only the step changed). At ss_cold, though, the whole bench at 30 points a
period stopped after 272 periods, because its edge counter integrates the slope of a tanh and
the coarser steps added to the count (model bench at ss_cold, commit f266c9b). The ring benches
now take 50 points a period and the whole bench stays at 50.

**Fewer points a period are not faster at ss_cold.** The whole bench with its counted pass stopped
by time at 30 points a period had run for more than 25 CPU minutes at ss_cold when it was
stopped, against 456 s at 50 points and 524 s at 80 (75589 and 96837 Newton iterations); at tt
50 and 80 points took 327 and 423 s (the CI run's decks of commit e6a2410 run alone, two to four
at once). Larger steps cost more iterations a point than they save in points, so the whole bench
stays at 50 points a period.

**A tighter truncation error is not faster in sign-off.** With trtol 1 for ngspice's default 7,
the ring bench at 120 mV took 70 s instead of 104 s at ss_cold and 59 s instead of 72 s at tt,
and 49.5 s against 48.7 s at ff_hot, with the swing at 0.98716, 1.00069 and 0.84919 against
0.98586, 1.00053 and 0.84920 (the decks of the CI run of commit b697cda, nominal runs only, six at
once). In the clean-clone CI run of commit 5731d50, though, the 19 ss_cold runs that had ended
when it was stopped took 1578 s together against 1275 s for the same runs at trtol 7 in the run of
b697cda, and the 20 tt runs 1854 s against 1768 s; the mismatch samples lose what the nominal run
gains. The whole bench with trtol 1 had not ended at tt and ss_cold after 14 minutes, against
327 s and 456 s, and the model bench's ring run at ss, 0 C and 0.30 V took 187 s against 193 s.
Every bench keeps the default.

**Sign-off length.** The clean-clone CI run of commit b697cda took 2738 s against 4585 s for
e6a2410: the rows 1402 s, the fault reruns 1292 s. Sign-off started its runs in the order of the
rows: the 64 ring runs filled the first 600 s, and the held-out model bench at 0.15 V, whose row
came after the detector's mismatch rows, ran alone from 1128 to 1400 s. Each fault reruns its row
one corner after another (``-j 1``), so the half-size capacitor fault ran three model benches,
each with its 300-period transistor run, for 1287 s. The row on the model's own VOUT now reads a
second bench, fit, which runs the same block runs, fit and model run without the transistors'
whole run, and the two model rows of the project's own stand first among its rows. The dead point
of the model bench's ring runs now ends at 2 s.

The clean-clone CI run of commit 9b3a7d5, with these changes, took 2003 s: the rows 1538 s, the
fault reruns 424 s. The fit benches added about 130 s to the rows, after the whole and model
benches, and took each model-row fault's three corners from 1287 s to about 400 s. Every figure
of the rows is the same as in the run of b697cda. The aim of 30 minutes is still missed; what
is left is mostly the 64 ring runs (about 700 s) and the eight 300-period transistor runs of the
whole and model benches, each 330 to 460 s alone, all set by the 1108 devices of the extracted
ring_core.

**The buffer's parallel copies were simulated one by one.** The layout draws each buffer N that
the schematic writes with m (m=8 to 96, 288 devices in all) as separate gates, and the
extraction gave 1108 devices, each with five internal nodes in the kit's model (5986 equations
in the ring bench). In a ring run at tt and 120 mV, 22 of its 34 s of analysis went to loading
the devices, and the matrix solver was not the limit: KLU and Sparse took 70 and 72 s for the
whole run (the CI run's deck of commit 9b3a7d5, alone). lake_ember's sign-off now simulates
sign-off's extraction with each such group joined back into the schematic's device, with m and
mult and the group's junction areas summed on each net (``make joined``, 827 devices). The
ring's devices, which the schematic writes one by one so that each takes its own mismatch, stay
one by one, and ring_core's own sign-off keeps the extraction device by device. On the CI run's
decks the nominal ring runs at 120 mV read 1.00067, 0.98656 and 0.849194 against 1.00053,
0.98586 and 0.849196, in 57 s against 91 s at tt with six runs at once. In a run of ring_core's
configuration with the joined netlist as its extracted netlist (``signoff run
signoff/ring_core.toml --only pex,lvs,drc`` at commit a238672 with that key added, not kept),
LVS matched 799 devices and pex read the same 642.9 fF of wiring; CI does not repeat that run.
The join script stops on any group whose count differs from the schematic's m.

The clean-clone CI run of commit a238672 took 1571 s (26 minutes): the rows 1209 s, the fault
reruns 317 s, and the 64 ring runs 538 s against about 685 s. The mismatch samples draw from
the same seeds, but with fewer devices each sample is a different set of draws: the least ring
swing at ss_cold is now 0.830 (sample 1) against 0.827 (sample 8) before. Every verdict is the
same as in the run of 9b3a7d5. The 30 points a period tried again on the joined netlist saved
nothing at ss_cold (73 s against 70 s) and moved the tt swing by 0.002, so the ring benches
stay at 50.

**The sizing passes cost about 40% of a ring run.** The clean-clone CI run of commit 22e9ce4,
on a machine slower under full load, took 1941 s, over the 30 minutes: the rows 1558 s against
1209 s for a238672, the fault reruns 338 s, with the same figures. Each ring, ring_core and whole
run loaded its circuit three times (a run and two resets) and simulated the first six periods
three times: a coarse pass at 5 ms steps, a pass at 1/50 of the period found there, and the
counted pass again from zero. At ss_cold the coarse pass alone took 30 s. The benches now guess
the first step from the temperature, from the ring's periods at each corner, and a sizing pass
whose periods five and six already last 40 to 80 step limits each (45 to 80 in the whole bench) goes
on as the counted pass with ngspice's resume; any other pass runs again from zero at 1/50 of the
period it found, as before. On the decks of sign-off's ring run at tt, eight at once, mismatch
samples 3, 7, 11 and 15 took 101 to 138 s against 146 to 157 s for the three passes, with the
compatibility mode that sign-off sets (95 to 97 s against 160 to 170 s without it). The nominal
ring runs at 120 mV read 755.27 us and 1.000572 at tt (755.11 us and 1.00077 before), 59385 us
and 0.98693 at ss_cold (59367 us and 0.98667) and 29.611 us and 0.849171 at ff_hot (29.610 us and
0.849196); the whole run at tt reads 0.84114 V and 220.81 pC (0.84114 V and 220.83 pC). The new
and the old whole deck, run alike at ff_hot, read 0.70951 and 0.70944 V.

**One copy of the sizing loop.** The ring, ring_core and whole decks each carried the same sizing
passes and counted pass, so the loop now lives in ``tb/sizing.control`` and each deck sets its own
figures before it includes that file in its ``.control`` block (commit 728104c). We include the
file rather than source it, so that it is read with the deck. Sign-off then writes it into the deck
it runs, and ngspice on its own stops on a missing file while it reads the deck. The runs below, at
commit e0deebb against 5a73bfc, wrote the same raw data point for point: ``signoff sim
signoff/lake_ember.toml ring --corner ff_hot --samples 0`` (a swing of 0.8899948 at 120 mV, and the
dead ring at 80 mV after its pass at 5 ms steps), ``signoff sim signoff/ring_core.toml ring_core
--corner tt`` (0.997064), ``make sim`` (0.8246 V and 147.6 pC, after two sizing passes) and the
model bench's whole run alone at tt on the joined core (0.84664 V and 154.47 pC). The ring decks
now give their save list before every run from zero, as the whole deck did, and that changed
nothing in their runs.

**CI time depends on the machine it lands on.** Two clean-clone CI runs of commit c4e00ad, with
the same decks and the same figures, took 3359 s and 1316 s. The first ran on 8 vCPUs of an AMD
EPYC at 2.0 GHz with an 8 MB L3 shared by all of them: the rows 2384 s, the fault reruns 904 s,
the 64 ring runs 69 to 233 s each, and each fault's reruns 650 to 900 s; there, one ngspice run
went about 2.3 times slower with eight at once, and the load average reached 16, since each of
the four model benches runs three ngspice runs beside sign-off's own. The second ran on 8 vCPUs
at 2.4 GHz with a 32 MB L3: the rows 976 s, the fault reruns 299 s, 22 minutes in all. On the
first machine, with every other job stopped, three levers were measured and not taken up: KLU
(``.option klu``) ran the whole run at tt in 414 s against 484 s with the figures the same to six
digits (qin 220.8143 against 220.8137 pC); abstol at 1e-15 or 1e-14 left the Newton iterations
of the ring run at tt unchanged (about 9036 for 2590 points); and the model bench's ring run at
ss, 0 C and 0.30 V took 167 s alone, at 16 iterations a point with 258 of 1827 points rejected.
The model and fit benches also repeat work: the fit does not depend on VIN, yet seven fits run
where three would do, and the model benches' four transistor whole runs repeat the whole bench's
four. Sharing them across benches would need a cache outside each run's folder, and is not built.

**KLU against the CPU budget.** The clean-clone CI run of commit aabb53e, with every row met,
took 1665 s wall and 12,623 CPU s, over the 10,800 CPU s in which a 2-core machine still ends
inside 120 minutes. The eight 300-period transistor runs and the 64 ring runs of the drawn core
dominate it. The ring, ring_core, whole and model decks now solve with KLU (``.option klu``),
which took about a third off each run of the drawn core, and the figures moved by at most 0.3%.
The detector's decks keep the default solver, since their circuits are small. The clean-clone
CI run of commit 5a73bfc took 1449 s wall and 8,233 CPU s (user 8,114 s, system 119 s), as its
last line printed, with other work on the machine: the rows 1028 s and the fault reruns 386 s,
with the same 22 rows met.

**The hand-over's cost.** The clean-clone CI run of commit afa710c, with the hand-over joined
into lake_ember, its whole-chain bench at three corners and its release bench with 20 samples,
took 1423 s wall and 9,792 CPU s: the rows 1107 s and the fault reruns 282 s, with 31 of 31 rows
met. A run of commit a2e5d3c before it failed on the model bench, whose cell list still lacked the
hand-over, so the transistors' whole run there had no handover subcircuit.

**Over the CPU budget with the row at ss and 70 C.** The clean-clone CI run of commit 9a8ba1a,
with 33 of 33 rows met, took 1780 s wall and 12,370 CPU s (the rows 1255 s, the fault reruns
466 s), over the 10,800 CPU s, where the run of commit 70e75bf took 1372 s and 9,774 CPU s. The
new row's whole run at ss and 70 C took 220 s there, and the chain bench at ss_cold 121 s. The
other benches' decks did not change. On the same machine the whole bench at tt alone took 401 s
of CPU. The same bench for three hand-over versions side by side (27 and 23 units, 18 and 15
units, and the present cell), each at tt and at tt and 0 C, had used 420 to 426 s of CPU in
every run after 471 s, when they were stopped unfinished, none ahead of the others, so the cell
does not set the cost. A second clean-clone CI run, of commit 1747ca5 with the same design files,
gave the same figures to the last digit in 2855 s wall and 19,734 CPU s (the rows 2182 s, the
fault reruns 625 s): each run went about twice as long, the whole bench at tt in 833 s against
426 s. A third, of commit 7d2c7ed, whose cell differs only in a comment, gave the same figures
in 3529 s wall and 23,642 CPU s, the whole bench at tt in 925 s. The machine's speed thus moves
the cost by about two times, and all three runs are over the budget. The repeated fits and whole runs of the model and fit benches, which a shared cache could
save, are still not built.

**Periods off by two with ngspice's default step.** With only a time cap, ngspice took about six
points a period and the period changed by a factor of two with the tolerance settings. Each
bench now runs a coarse pass to six periods, takes the step limit as 1/200 of the period found
there, and runs the counted pass again from zero.

**The step limit vanished before the counted pass.** ``destroy all`` also removes vectors made
with ``let`` in that plot, so the limit is kept in a shell variable.

**A ring that never leaves its metastable point.** ngspice's transient has no device noise, and a
symmetric ring can sit at its equilibrium for the whole run. The ring and whole benches inject
2.5 aC into osc at the end of the ramp (10 pA for 0.25 us), which is enough to start it.
