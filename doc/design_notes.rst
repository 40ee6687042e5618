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
therefore stays at 0.42 um and the main N devices were widened to 32 um, which starts the ring
at 120 mV at tt (bare ring vmin 115 mV) and at ss_cold (80 mV).

**The ring does not start at ff_hot at 120 mV (open).** At ff and 70 C the lvt P at L 0.35 um
conducts 33 nA/um at Vsg = 0 and its current changes only 5.6 times over 120 mV, so it acts as
a resistor and the stage gain stays near 1. Three attempts, each at 120 mV and ff_hot with the
bare ring:

1. Main N 8, 16 and 32 um, feedback N 0.42 and 2 um: no oscillation.
2. Main N 64, 128 and 256 um: no oscillation. The stage trip point only moves from 96 to 73 mV.
3. Feedback P 1, 2, 4 and 8 um, to pull the P mid-node down harder: no oscillation, and a
   feedback P of 1 um raises the bare ring's start-up input at ff_hot from 0.23 to 0.27 V,
   so the feedback P went back to 0.42 um.

The bare ring's start-up input at ff_hot is about 0.27 V (``make vmin-bare CORNER=ff TEMP=70``).
Wider N devices would help only slowly, and each doubling adds about 0.1 pC a period of input
charge at tt. The ring rows at ff_hot stay open.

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
