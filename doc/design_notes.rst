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

**The ring does not start at ff_hot at 120 mV (open).** At ff and 70 C the lvt P at L 0.35 um
conducts 33 nA/um at Vsg = 0 and its current changes only 5.6 times over 120 mV, so it acts as
a resistor and the stage gain stays near 1. Three attempts, each at 120 mV and ff_hot with the
bare ring:

1. Main N 8, 16 and 32 um, feedback N 0.42 and 2 um: no oscillation.
2. Main N 64, 128 and 256 um: no oscillation. The stage trip point only moves from 96 to 73 mV.
3. Feedback P 1, 2, 4 and 8 um, to pull the P mid-node down harder: no oscillation, and a
   feedback P of 1 um raises the bare ring's start-up input at ff_hot from 0.23 to 0.27 V,
   so the feedback P went back to 0.42 um.

The bare ring's start-up input at ff_hot was about 0.27 V with the 32 um stage
(``make vmin-bare CORNER=ff TEMP=70``) and 0.30 V with the present one.
Wider N devices would help only slowly, and each doubling adds about 0.1 pC a period of input
charge at tt. The ring rows at ff_hot stay open.

Buffer and input charge
-----------------------

**Clocks short of the rails.** The first buffer (final N 64 um) drove the pump's 1.23 pF a phase
to only 0.88 of VIN on clk at tt, and VOUT reached 0.706 V after 300 periods. Final N devices of
96 um, with 8, 24 and 24 um ahead of them, give 0.769 V with the first ring stage and 0.777 V
with the present one.

**The buffer stopped at ff_hot.** At ff and 70 C the buffer's lvt inverters could not pull clk and
clkb low against their P, and VOUT stayed at 0.22 V after 300 periods although the ring ran. The
cross-coupled pair, meant to be weak, was the worst part, since its own P held both of its nodes
high. With every P at 0.42 um and each N about 100 times wider (48, 96 and 192 um in the clk
chain, 96 and 192 um in the clkb chain, 32 um in the pair), VOUT reaches 0.667 V at ff_hot,
0.836 V at tt and 0.799 V at ss_cold. Narrower first stages (16 to 32 um) reached only 0.12 to
0.57 V at ff_hot. The wider first stages load osc, and 2 of the 20 tt mismatch samples at 120 mV
now swing just under 0.8 of VIN (least 0.768).

**Input charge far over 180 pC (open).** At tt the ring and buffer draw far more than the budgeted 8
and 45 pC, because the N devices must be 60 to 100 times wider than the P devices and charge
their gates every period, with crowbar current on the slow edges. Attempts, all at tt and 200 mV:

1. Ring alone with main N 16, 24 and 32 um: 0.35, 0.43 and 0.51 pC a period, so 105 to 150 pC
   over 300 periods before the buffer and pump. N 16 um does not start at 120 mV at tt.
2. Lighter buffers (first stages 2 to 4 um, finals 48 um): 0.82 instead of 1.06 pC a period,
   but clk and clkb swing only 0.30 to 0.86 of VIN into the pump's load and VOUT falls short.
3. The buffer sized for VOUT at tt (finals 96 um) with the ring at N 32 um: 304.8 pC (ring_core
   296), the best figure seen. The mismatch fix above raised it to 385.0 pC, and the buffer
   sized for ff_hot to 502.5 pC.

The row stays open at 502.5 pC. We chose to meet the output row at every corner and the ring's
mismatch rows at tt and ss_cold rather than spend less charge.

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
repeats identical W 1, L 4 um units, and their count (11) sets the trip.

Model
-----

**Ideal clocks overstate the pump.** A pump fitted from clean bench clocks read 100 to 150 mV above
the whole circuit, because the real buffer's edges and swing cost output. The pump is now
fitted from a run in which ring_core drives it.

**A single exponential misses the charging curve.** The pump's current levels off well before
VOUT nears V-infinity, and one time constant was 13 mV off at period 300. Each stage's current
now saturates as deficit/(1 + |deficit|/v_sat), fitted first on the rate of rise against VOUT
and then on the curve itself.

**The store is not 10 pF.** With the pump fitted into an ideal 10 pF, ff_hot read 12 mV off,
because the MIM store is 8.9 pF at the low-cap corner. The model bench measures the store at its
corner and fits into it.

Benches
-------

**Periods off by two with ngspice's default step.** With only a time cap, ngspice took about six
points a period and the period changed by a factor of two with the tolerance settings. Each
bench now runs a coarse pass to six periods, takes the step limit as 1/200 of the period found
there, and runs the counted pass again from zero.

**The step limit vanished before the counted pass.** ``destroy all`` also removes vectors made
with ``let`` in that plot, so the limit is kept in a shell variable.

**A ring that never leaves its metastable point.** ngspice's transient has no device noise, and a
symmetric ring can sit at its equilibrium for the whole run. The ring and whole benches inject
2.5 fC into osc at the end of the ramp, about 1% of VIN on that node.
