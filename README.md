# lake-ember

lake-ember is a cold-start IP on SKY130 (sky130A) for a wearable patch chip that runs on a
body-heat thermoelectric generator. A five-stage Schmitt-trigger ring runs from the generator's
own 120 to 300 mV, a buffer turns one ring node into two complementary phases, and a four-stage
cross-coupled complementary charge pump lifts a 10 pF store to about four times the input. A
self-powered detector raises PG once the store passes about 0.5 V, and a hand-over switch then
passes the store to VMAIN, the supply of the main boost converter's controller, and opens again
once that converter drives VMAIN itself. Nothing is trimmed or tuned, and every figure below is
untrimmed.

```
 TEG --5 ohm-- VIN --+--------------------------------+
                     |                                |
               +-----+------+   osc   +--------+  clk, clkb  +---------------+  VOUT  +------+  PG  +----------+
               | ring, 5 ST | ------> | buffer | ----------> | pump, 4 CCCP  | --+--> |  pg  | -+-> | handover | --> VMAIN
               +------------+         +--------+             +---------------+   |    +------+  |   +----------+
               \_______ ring_core ________________/                               |              PG       ^
                                                                                  +---- 10 pF -------------+ VOUT
```

| pin | direction | range | load | function |
|---|---|---|---|---|
| vin | supply in | 0 to 0.30 V | generator of 5 ohm | generator output, 0.12 to 0.30 V in operation |
| vout | output | 0 to 1.5 V | 10 pF store; DC load within 50 mV across the pump's Rout | pumped output |
| vmain | output | 0 to 1.8 V | at most 2.9 pF, and at most 100 pA while the controller waits, until the converter starts within 2 ms of VMAIN passing 0.3 V; driven up to 1.8 V once the converter runs | supply of the main converter's controller |
| pg | output | 0 to VOUT | one small gate | power good |
| osc | output | 0 to VIN | at most 5 fF | ring node, for test only |
| vss | ground | 0 V | | |

## Results

ngspice runs on sky130A with junction areas. ring_core is drawn and simulated from its extracted
netlist (capacitance only), and the pump, the detector, the hand-over and the wiring between the
blocks are schematic with estimated wire loads. In lake_ember's sign-off that netlist is
sign-off's extraction with the buffer's parallel copies joined back into the schematic's devices
with m and mult (`make joined`, 945 devices for 1088); every ring device stays its own, and
ring_core's own sign-off simulates the extraction device by device. Each figure is from the
`.ci/run` of commit 9a8ba1a in a clean clone (`signoff run` of both configurations), except where
the source column names a `make` target. The limits are the specification's, or the project's
own where the figure says so.

| figure | limit | tt, 27 C | ss_cold, 0 C | ff_hot, 70 C | source |
|---|---|---|---|---|---|
| ring swing over VIN at 120 mV | at least 0.8 | 0.997 | 0.980 | 0.890 | extracted |
| ring sustained ratio at 120 mV | at least 0.98 | 1.000 | 1.000 | 1.000 | extracted |
| ring swing, 20 mismatch samples at 120 mV | every sample at least 0.8 | least 0.994 | least 0.914 | least 0.888 | extracted |
| ring sustained, 20 mismatch samples | every sample at least 0.98 | least 1.000 | least 1.000 | least 1.000 | extracted |
| ring at 80 mV, swing (stretch) | at least 0.8 | 0.883 |  |  | extracted |
| VOUT after 300 periods from 200 mV, VMAIN open | at least 0.60 V, 0.75 V at tt | 0.839 V | 0.842 V | 0.733 V | extracted core |
| the same at ff and 0 C, low passives (own row) | at least 0.60 V | | | 0.639 V at 0 C | extracted core |
| the same at ss and 70 C, high passives (own row) | at least 0.60 V | | 0.686 V at 70 C | | extracted core |
| VOUT after 300 periods from 150 mV, VMAIN open (stretch) | at least 0.60 V | 0.593 V (missed) |  |  | extracted core |
| input charge over the 200 mV bench | at most 180 pC | 157.3 pC |  |  | extracted core |
| VOUT where PG rises in the whole run (own row) | 0.42 to 0.58 V | 0.543 V | 0.504 V | 0.536 V | extracted core |
| PG rising threshold | 0.42 to 0.58 V | 0.458 V | 0.458 V | 0.469 V | schematic |
| PG rising threshold, 20 mismatch samples (own row) | every sample 0.42 to 0.58 V | 0.452 V to 0.467 V | 0.453 V to 0.467 V | 0.462 V to 0.478 V | schematic |
| PG hysteresis | at least 20 mV | 43.0 mV | 38.7 mV | 65.2 mV | schematic |
| PG hysteresis, 20 mismatch samples (own row) | every sample at least 20 mV | least 35.9 mV | least 31.8 mV | least 56.6 mV | schematic |
| PG low below threshold | at most 0.1 V | 2.8 mV | 2.2 mV | 4.8 mV | schematic |
| PG thresholds, two ramp rates (own row) | within 2 mV | 0.40 mV | 0.48 mV | 0.08 mV | schematic |
| detector supply current, peak (own row) | at most 50 pA | 1.52 pA | 0.12 pA | 41.6 pA | schematic |
| detector drop across Rout (own row) | at most 50 mV | 1.0 mV | 3.6 mV | 1.8 mV | schematic |
| model against transistors, VOUT after 300 periods from 200 mV | at most 40 mV | 0.5 mV | 18.9 mV | 11.9 mV | model and extracted core |
| the same from 150 mV (own row, tt only) | at most 40 mV | 3.6 mV |  |  | model and extracted core |
| model's input charge against the transistors' (own row) | within 20% | 2.0% | 1.1% | 1.9% | model and extracted core |
| model's ring period at 200 mV and 27 C (own row, tt only) | within 10% | 2.4% |  |  | model and extracted core |
| model's own VOUT after 300 periods from 200 mV (own row) | at least 0.60 V | 0.839 V | 0.861 V | 0.744 V | model fitted to extracted core |
| VMAIN before PG rises, whole chain from 0 V (own row) | at most 50 mV | 7.4 mV | 0.57 mV | 28 mV | extracted core |
| closings of the hand-over, whole chain (own row) | exactly 1 | 1 | 1 | 1 | extracted core |
| VMAIN against VOUT while closed, VOUT above 0.40 V (own row) | at most 20 mV | 0.523 mV | 16.3 mV | 0.162 mV | extracted core |
| VMAIN where the switch opens on the converter's ramp, whole chain (own row) | 1.21 to 1.5 V | 1.390 V | 1.454 V | 1.302 V | extracted core |
| highest VOUT, whole chain (own row) | at most 1.5 V | 1.390 V | 1.460 V | 1.302 V | extracted core |
| current from VMAIN at 1.8 V, whole chain (own row) | at most 1 nA | 0.00014 nA | 8.5e-05 nA | 0.052 nA | extracted core |
| VMAIN where the switch opens, 20 mismatch samples (own row) | every sample 1.21 to 1.5 V | 1.346 V to 1.419 V | 1.412 V to 1.469 V | 1.258 V to 1.336 V | schematic |
| current from VMAIN at 1.8 V, 20 mismatch samples (own row) | every sample at most 1 nA | most 0.0032 nA | most 0.00014 nA | most 0.061 nA | schematic |
| hand-over leakage from VOUT times Rout (own row) | at most 10 mV | 1.16 mV | 2.82 mV | 5.39 mV | schematic |
| ring start-up input in lake_ember | | 72.2 mV | 81.7 mV | 108 mV | extracted core, `make vmin NETLIST=extracted` at commits 217e3aa and 5a73bfc, before the hand-over (design notes) |

That run ended in SIGNOFF OPEN for lake_ember, with 33 of 33 rows met and the
planted fault pump_flying_caps_half on the pending list (the re-sized pump's margin hides it
from the model's own VOUT row; see `signoff/pending`), and SIGNOFF PASS for ring_core, whose own
row (the swing of ring_core alone at 120 mV, Magic's netlist device by device) read
0.890 at ff_hot. The input charge, 157.3 pC at tt, splits into 147.4 pC for ring_core and
9.9 pC for the pump. CI took 1780 s wall on 8 cores and 12,370 CPU s (user 12,267 s,
system 103 s), as its last line printed; the rows took 1255 s and the fault reruns 466 s. That
is over the budget of 10,800 CPU s, which the run of commit 70e75bf met with 9,774 CPU s. The
row whole_vout_300_ss_hot added one whole run (220 s in that run). A second clean-clone run, of
commit 1747ca5 with the same design files, gave the same figures in 2855 s wall and 19,734 CPU s,
each run taking about twice as long on the same machine, and a third, of commit 7d2c7ed, gave
them in 3529 s wall and 23,642 CPU s (design notes, benches). Every bench loads VOUT with an ideal 10 pF, so the figures at ff_hot
and ss_cold are not comparable with those of earlier runs on the MIM store, which was 8.9 pF
at low cap and 11.2 pF at high cap.

ring_core covers 1,151 um² (64.3 by 17.9 um), with zero DRC errors in the kit's KLayout deck
and Magic's full rules and an LVS match of 885 devices. The model is fitted at 0 and 70 C of each
corner's process, with the pump at 0.12 and 0.30 V, so 0.20 V, 0.15 V and 27 C are inputs it was
not fitted at. The datasheet (`doc/datasheet.md`, written by `make datasheet` from that run) has
every row at every corner, the hand-over's figures with its closed resistance, and the plots.

The crossings of the specification's ranges outside CI (`make crossings NETLIST=extracted` at
commit 217e3aa) are in the design notes. There the ring swings 0.853 of VIN at ss and 70 C and
0.964 at ff and 0 C at 120 mV, and it does not start at 120 mV at the skewed corners sf and fs,
nor at sf from 0.30 V. From 300 mV at ff and 0 C, with the present pump, VOUT is 1.171 V after
300 periods and still rising, and it settles at 1.353 V by the 750th period, inside the
devices' 1.8 V rating (`signoff sim` of the whole bench at commit e6896ca, and a copy counting
1500 periods). The detector's trip on its slow ramps is 0.444 to 0.542 V at sf and fs, at
0 and 70 C (design notes, power-good detector). The hand-over's release misses at sf and fs
(design notes, hand-over). The rows that are not met yet, and the parts not built yet, are listed
with their figures in `signoff/pending`, which CI prints. The design notes in
`doc/design_notes.rst` give the causes and the attempts made.

## Using it

Two commands set up and run everything on a fresh machine with the tools below:

```
make sim          # whole circuit at tt, 27 C, 200 mV on the schematic core
make test         # the measurements' and the datasheet's tests (pytest)
```

The first target that runs Python builds a virtual environment in `.venv` from `requirements.txt`
and every later run reuses it. It is rebuilt when `requirements.txt` changes.

`make sim` runs the whole bench (`tb/whole.sp`) and prints the netlist it simulated, the ring's
period and swing over periods 291 to 300, VOUT after 300 periods, the input charge over those
periods with the parts drawn by ring_core and the pump, and the PG edges. The two parts are the
currents of the top level's supply feeds, so they add up to the input charge, and the measurement
stops with an error when they do not. At commit d8f9844 it printed:

```
tt, 27 C, VIN 0.2 V
netlist       ring_core schematic (ip/ring_core.spice), pump and pg schematic
ring period   163.4 us
ring swing    1.039 of VIN
VOUT at 300   0.8246 V
input charge  147.6 pC (ring_core 138.2, pump 9.5)
PG edges      1 rising, 0 falling
```

By default ring_core is its schematic. `make sim NETLIST=extracted` simulates the drawn core as
lake_ember's sign-off does, from `build/joined/ring_core.spice`. The target runs `make joined`
first when that file is missing or older than the layout script, the core's cells or the join,
and stops when it cannot build it. The pump and the detector are schematic in both cases. At the
same commit and corner the drawn core gave a ring period of 186.9 us, VOUT after 300 periods of
0.8466 V and an input charge of 154.5 pC (ring_core 144.7, pump 9.7). The two runs took 133 s and
173 s side by side, each on one ngspice thread. Every run writes its deck and the cells it
included into its own folder under `build/run/`, whose name ends in `_extracted` for the drawn
core.

`make sim CORNER=ss TEMP=70 VIN=0.12` runs any kit corner (tt, ss, ff, sf, fs) and temperature.
`make model` fits the Verilog-A model (`model/lake_ember.va`, compiled by OpenVAF) at tt from
the schematic cells and prints its VOUT after 300 periods and the time to charge a 1 nF store to
0.6 V, for inputs from 0.12 to 0.30 V at 0, 27 and 70 C. `make vmin CORNER=tt` bisects the lowest input at which the ring starts inside lake_ember, in
eight steps from 30 to 300 mV, and `make vmin-bare` does the same for the ring alone. A ring has
started when its swing ratio is at least 0.8 and its sustained ratio at least 0.98. `make vmin`
takes NETLIST=extracted as `make sim` does. `make vmin-bare` is schematic only, because the
extracted netlist holds ring_core as one cell.

`make crossings` runs each block's shortest bench once where the specification's ranges cross,
outside CI, and prints a table of the figures that it also writes to `build/crossings.md`. Up to
three runs go at once (`make crossings JOBS=2` changes that), each on one ngspice thread in its
own folder under `build/run/`. The command fails when a run fails or VOUT reaches 1.5 V, after
printing every other row. With NETLIST=extracted the ring and whole runs use the drawn core and
the table goes to `build/crossings_extracted.md`.

| bench | process and temperature | VIN | res/cap |
|---|---|---|---|
| ring and pg | ss, 70 C | 120 mV | high |
| ring and pg | ff, 0 C | 120 mV | low |
| ring and pg | sf and fs, 0 and 70 C | 120 mV | nominal |
| ring, pg and whole | ss, 0 C | 120 mV, whole 200 mV | low |
| ring, pg and whole | ff, 70 C | 120 mV, whole 200 mV | high |
| whole | ff, 0 C | 300 mV | low |

The slow and fast rows that cross only the temperature keep the passives of the sign-off corners
(ss_cold high, ff_hot low). The ss row at 0 C and the ff row at 70 C swap them, to set the passives
against the transistors. The pg bench takes no input voltage.

The project needs ngspice, OpenVAF, the sky130A kit under `$PDK_ROOT`, Python 3.11 or later with
its venv module (Debian's python3-venv), and `signoff`, the project's sign-off tool. `make signoff`
runs it with the environment's Python first on the PATH, which its measurements use. `signoff run
signoff/lake_ember.toml` runs every bench at every corner and mismatch sample and holds each
figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Blocks

| cell | file | ports | job |
|---|---|---|---|
| st_stage | ip/st_stage.spice | in out vin vss | Schmitt trigger, lvt at L 0.35 um: two stacks of twelve minimum P against 38 repeated 0.42 um N a position in a deep n-well at vin, sixteen feedback N, a feedback P of 48 |
| ring | ip/ring.spice | osc vin vss | five stages, osc brought out |
| buffer | ip/buffer.spice | in clk clkb vin vss | two tapered chains from osc, three inversions to clk and two to clkb, stages built like the ring's |
| ring_core | ip/ring_core.spice, layout/ring_core.tcl | vin osc clk clkb vss | ring and buffer, drawn in Magic |
| pump_stage | ip/pump_stage.spice | in out clk clkb vss | cross-coupled complementary stage, 2 x 0.30 pF MIM, lvt NMOS W 7.5 and PMOS L 1.4 switches |
| pump | ip/pump.spice | vin clk clkb vout vss | four stages in series |
| pg | ip/pg.spice | vout pg vss | power-good detector supplied by VOUT |
| handover | ip/handover.spice | vout vmain pg vss | tee switch from the store to the main converter's supply VMAIN, closed and latched by PG, opened below about 0.3 V on VOUT or by a ratio detector at about 1.35 V on VMAIN |
| lake_ember | ip/lake_ember.spice | vin vout vmain pg osc vss | top level with estimated wire loads between the blocks |

## Benches

| bench | deck | what it does |
|---|---|---|
| ring | tb/ring.sp | VIN ramps to its row's value in 50 us through 5 ohm, the run stops 52 periods after the ramp (cap 20 s) |
| ring_core | tb/ring_core.sp | the same on ring_core alone, its clocks loaded by the pump into the store (configuration ring_core) |
| whole | tb/whole.sp | the same from 200 mV, stopping 303 periods after the ramp (cap 50 s), with each block's charge, the PG edges and VOUT where PG first rises; VMAIN is left open |
| handover | tb/handover.sp | lake_ember from 0 V at 200 mV with VMAIN on 2 pF and 5 Gohm; once VMAIN has stayed above 0.3 V for 2 ms (1.5 ms at ff_hot) a converter current of 30 nA ramps VMAIN to 1.8 V, where it is held; the run stops 2 ms after the converter starts, or at most 140, 170 or 360 periods after the ramp at ss_cold, tt and ff_hot |
| pg | tb/pg.sp | VOUT as a slow triangle, 0 to 1.0 V and back, through the pump's Rout at that corner, at two rates ten times apart |
| pump | tb/pump.sp | the pump alone from clean clocks, for sizing (not a sign-off bench) |
| release | tb/release.sp | the hand-over and the detector on the store behind the corner's Rout: the source holds below the trip so that the hand-over's leakage settles, PG closes the switch, and 10 ms later 20 nA ramps VMAIN to 1.8 V, where it is held for 2 ms; the run stops on these events |
| model | lake_ember/model_bench.py | block runs at 0 and 70 C of the corner's process (tb/model_*.sp: ring_core at 0.06, 0.12, 0.25 and 0.30 V, the pump alone on ring_core's captured clocks at 0.12 and 0.30 V, its leakage, the detector and the store), the fit, the model's 300-period run at the row's input and the transistors' whole run there, with the model's VOUT, period and input charge against the transistors' |
| fit | lake_ember/model_bench.py --alone | the same block runs, fit and model run, without the transistors' whole run, for the row on the model's own VOUT |

Every bench loads VOUT with an ideal 10 pF store, which keeps the specification's 10 pF at every
corner, where a store of the kit's MIM would move by 11% with the cap corner.

The ring and whole benches stop on a count of osc periods from a bench-side edge counter. A
sizing pass to six periods guesses the time step from the temperature, as the ring's periods at
each corner give it. When its fifth and sixth periods last 40 to 80 step limits each (45 to 80 in the
whole bench), it goes on as the counted pass with ngspice's resume; otherwise it runs again from
zero at 1/50 of the period it found, up to three passes, and a ring that shows no six periods at
5 ms steps reads as dead.

The sizing passes and the counted pass are kept once, in `tb/sizing.control`, and the ring,
ring_core and whole decks include that file in their `.control` blocks with `.include
$ROOT/tb/sizing.control`. Before that line each deck sets its own figures as ngspice variables:
the first step limits at 70, 27 and 0 C (quoted, so that they stay as written), the window of
step limits a period, the edge count that ends the counted pass, the stop times and the save
list. The file stops the run with an error when one of them is not set. Sign-off writes the file
into the deck it runs, and `make sim`, `make vmin`, `make crossings` and the model bench's whole
run copy it into the run folder beside the deck. When the file is missing, each of them stops
with an error that names it, before ngspice starts.

The model bench's ring runs have no counter: each pass runs for 20 periods of the period it
expects, the first from that ring's period in an earlier sign-off run and the next from the
period it found, until a pass has 16 periods at 40 points a period or more. The measurements are
Python (`lake_ember/measure.py`), reading the raw file that each deck writes.

## Layout

`make layout` draws ring_core from `layout/ring_core.tcl` into `build/layout/ring_core.gds`, with
Magic and the kit's device generators. The drawing keeps the switched nets short, since wiring on
a ring node slows the ring and every slower period then costs charge.

Each ring stage is twelve poly lines wide. A poly line gates a stack of 0.42 um stripes 0.27 um
apart, so one gate contact and a short strip of local interconnect serve several devices. The
pull-up (two stripes of twelve, folded at pmid) and the pull-down bank (seven stripes) share the
lower row of gate contacts, which carries the stage's input. The feedback P (four stripes of
twelve) and the feedback N (two stripes) share the upper row, which carries its output. The n-well
taps run between the two groups of P, and pmid crosses them in local interconnect. The output
drops in metal2 from the upper contacts to the bank, and the wires between stages run on two
metal3 tracks over the P. The five stages stand in one row in
the order 1 5 2 4 3, so that no wire, the return from stage 5 included, spans more than two
stages, with dummies at both ends.

The buffer stands beside stage 1, so osc reaches it across a single stage. Its upper row holds
a2, a1 and b1, with a1 and b1 on one gate strip on osc, and its lower row holds the finals a3 and
b2, each under the stage that drives it. Every N device sits in one deep n-well whose p-well is
tied to vin, and every P in an n-well at vin.

`signoff run signoff/ring_core.toml --only drc,lvs,pex` at commit 166f69f found zero DRC errors
in the kit's KLayout deck and in Magic's full rules and an LVS match of 885 devices, and gave an
area of 1,151 um² (64.3 by 17.9 um). The wiring capacitance of each switched net in sign-off's
extraction (`build/extracted/ring_core.spice`, written by `make joined`), summed over all the
nets it couples to, is:

| net | wiring |
|---|---|
| osc | 23.7 fF |
| n1, n2, n3, n4 | 18.4, 18.3, 17.3, 18.7 fF |
| nmid, each stage | 7.2 to 7.3 fF |
| a1 | 2.9 fF |
| a2, b1 | 6.6 fF each |
| clk, clkb | 3.5 fF each |

With this core, `signoff sim signoff/lake_ember.toml whole --corner tt` at the same commit gave
an input charge of 154.5 pC (ring_core 144.7, pump 9.7) and VOUT after 300 periods of 0.847 V
from 200 mV, with a ring period of 186.8 us. The same bench on the schematic core
(`--schematic --at vdd=0.2`) gave 147.6 pC and 0.825 V, with a period of 163.4 us. `signoff sim
signoff/lake_ember.toml ring --corner ff_hot --samples 0` gave a swing of 0.890 of VIN at 120 mV
with this core.

`make lvs` extracts the layout with Magic and compares it with `ip/ring_core.spice` in netgen, and
`make pex` writes the capacitance-only netlist to `build/pex/ring_core.spice`. `make layout-plot`
redraws `doc/plots/ring_core_layout.png`.

![ring_core layout](doc/plots/ring_core_layout.png)

## No logic

lake-ember has no logic, so it has no OpenROAD flow and no logic fault. Every cell is analog
(the ring and its buffer, the pump and the detector). Sign-off judges the cells by their benches
and the Verilog-A model by its agreement with the transistors.

## Datasheet

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/plots/` from the latest sign-off
runs of both configurations in `build/signoff/`, lake_ember and ring_core. It runs no simulation.
Every figure names the run that made it by the commit of the checkout and the date of the
report, for example "sign-off run of commit abc1234 on 2026-12-24", with "with local changes"
when the tree was not clean, and says whether it is schematic, extracted (core) or model. The
datasheet holds the specification's rows at each corner, the misses with their figures and
the reasons from `signoff/pending`, the drawn area of ring_core and the estimated areas of the
pump and the detector. The start-up inputs at each process and temperature come from `make vmin`
runs outside CI, which the generator lists with the run that made each.

| file in build/signoff/ | what is read |
|---|---|
| NAME/report.json | verdict, items that failed, ring_core.area_um2 (ring_core), input hashes |
| NAME/spec/values.csv | every value of every row, with its corner |
| NAME/netlists/ | which cells were extracted and which were schematic |
| lake_ember/spec/whole/CORNER_vdd_0.2/ | whole.raw and post.log, for VOUT against periods and the 200 mV table |
| lake_ember/spec/pg/CORNER/ | pg_slow.raw and post.log, for PG against VOUT |
| lake_ember/spec/model/CORNER_vdd_0.2/model/ | ring_points.csv, ring_law.csv and vout_periods.csv from the model bench |

The model bench writes three tables at each corner. `ring_points.csv` holds the transistor
ring_core runs (temp_c, vin, frequency_hz, current_a, with a frequency of 0 where the ring does
not run and the current without the pump's charging of its own output), `ring_law.csv` the fitted model's frequency on a grid of VIN from 0.10 to 0.30 V at 0,
27 and 70 C (temp_c, vin, frequency_hz), and `vout_periods.csv` VOUT against periods from 0.2 V
(period, vout_transistors, vout_model). The layout picture is `doc/plots/ring_core_layout.png`
from `make layout-plot`.

The command stops with an error, and writes nothing, when a file it needs is missing, truncated
or unreadable, when the run was partial, or when a tracked file that the run read differs from
the checkout's (run sign-off again). The datasheet is committed with its generator after a
sign-off run of the commit it describes.

## CI

`.ci/run` installs what it uses, runs `make test`, runs `signoff run signoff/lake_ember.toml`
with `signoff run signoff/ring_core.toml` beside it, and prints `signoff/pending`. Its last line
gives its wall time and its CPU time, user and system, of the script and every process it waited
for, the background ring_core sign-off included. That line is printed also when a step fails.

CI must end within 30 minutes wall on 8 cores and within 10,800 CPU s, so that a 2-core machine
still ends inside 120 minutes. The clean-clone run of commit 70e75bf took 1372 s wall and 9,774
CPU s. Every run in it feeds a row or a planted fault. The row at ff and 0 C adds one whole run
(167 CPU s alone at commit e6896ca), and the hand-over bench, which ends 2 ms after the converter
starts, takes 107, 167 and 216 CPU s alone at tt, ss_cold and ff_hot (commit be63188). The run of
commit afa710c, before both, took 1423 s wall and 9,792 CPU s. The ring, whole and model decks solve with KLU (`.option klu`), which took about a
third off each run of the drawn core with the figures unchanged to 0.3%; the run of commit
aabb53e without it took 12,623 CPU s.
