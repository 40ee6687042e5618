Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan added two
cases (C1 and C2 below). Each row names the failing case, how bad it is, what was done, and the
bench or run that now covers it. Where nothing covers a case yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold the ring slows far more than the detector, so Rout reaches gigaohms and a
       detector current of a fraction of a nanoampere stalls VOUT below 0.60 V.
     - high
     - The whole load on VOUT is budgeted as I_load times Rout of at most 50 mV at every corner.
       The detector draws 0.04 pA at ss_cold and at most 12.6 pA at ff_hot.
     - whole_vout_300_every_corner at ss_cold. The pg bench prints the supply current at 0.50,
       0.60 and 0.75 V at every corner, and the row pg_supply_current holds its peak to 50 pA.
   * - R2
     - The N/P skew at the CI corners was underestimated. A stage balanced at tt trips above its
       own supply at ff_hot.
     - high
     - The P/N ratio of every ring stage is set between ss_cold and ff_hot, and the bare ring's
       start-up input was bisected at both corners first. The skew turned out far larger than
       planned (see the design notes), and the ring does not start at ff_hot below about 0.30 V.
     - The ring rows with 20 mismatch samples at each corner. ``make vmin-bare`` at ss_cold and
       ff_hot, recorded in the design notes.
   * - R3
     - A fixed stop time cannot serve a ring whose frequency spreads by 1000 times over the
       corners, and a slow sample cut short reads as dead.
     - high
     - Every transient stops on a count of osc periods from a bench-side edge counter, with a time
       cap of 5 s (ring) and 50 s (whole). A run with fewer than 50 periods reads 0.
     - The ring and whole benches at every corner, and the pytest case of a ring cut at 49.5
       periods.
   * - R4
     - The pump switches see VIN on their gates, not twice VIN, so switches sized for 0.4 V carry
       far too little at ss_cold.
     - medium
     - The switches are sized at ss_cold for |Vgs| = VIN, with a top-plate parasitic of about
       0.15 of Cf.
     - whole_vout_300_every_corner, and the model bench, which prints the pump's V-infinity and
       Rout at each corner (0.90 V and 0.58 Gohm at tt).
   * - R5
     - The input-charge budget did not add up once the buffer's own gate charge was counted.
     - high
     - Cf is kept between 0.2 and 0.3 pF and the whole bench prints the charge of ring_core and of
       the pump apart. The lvt devices need a wide N, so the ring alone spends far more than the
       plan's 8 pC (see the design notes).
     - input_charge_typical, with q_ring_pc and q_pump_pc printed by the whole bench.
   * - R6
     - A low_peak_v window that ends at vth_rise reads PG's own edge, so a perfect detector fails.
     - medium
     - The window ends 10 mV below vth_rise.
     - pg_low_below_threshold, and the pytest case of an ideal PG step that must read 0 V.
   * - R7
     - A stiff source in the pg bench hides chattering, and a fast triangle lets delay read as
       hysteresis.
     - high
     - The pg bench feeds VOUT through the pump's Rout at each corner, at two rates ten times
       apart, and the whole bench counts PG edges.
     - pg rows at every corner, the row pg_rate_agreement, and pg_rise_edges and pg_fall_edges
       printed by the whole bench.
   * - R8
     - A model with no load on VOUT reads far too high at tt and ss_cold.
     - high
     - The model is to carry the detector's supply current and a leakage shunt, both fitted at
       the same corner.
     - model_agreement at every corner. The fitted loads matter most at ff_hot, where the pump's
       leakage reaches 12 pA.
   * - R9
     - The CI time budget left out the mismatch samples and the fault reruns.
     - medium
     - Transients stop on a period count and use a step sized from a coarse first pass.
     - The README records the wall time of each CI run.
   * - C1
     - Rout at ss_cold follows N times T over twice Cf. With the ring's real period it is about
       10 Gohm, not 1 Gohm, so a detector designed to 15 pA would pull VOUT down by a tenth of a
       volt and its bench would hide it.
     - high
     - The ss_cold period at 200 mV was simulated first (about 1.2 ms). The pg bench takes Rout
       from the temperature, 10 Gohm at ss_cold, 0.45 Gohm at tt and 0.04 Gohm at ff_hot, and the
       detector stays below 0.05 pA at ss_cold.
     - pg rows at every corner through that resistance, with pg_load_drop (at most 50 mV) and
       pg_step_drop (at most 5 mV) read across it: 1.4 and 0.10 mV at ss_cold.
   * - C2
     - Detector delay counts as hysteresis on a fast ramp, so a detector with no static
       hysteresis could pass the 20 mV row.
     - medium
     - The thresholds and hyst_mv come from the slower ramp, and the two rates must agree.
     - The row pg_rate_agreement (at most 2 mV) at every corner.

Review of the first cut
-----------------------

The first cut was reviewed as built, with a survey of the lvt pair in weak inversion, and the
revised plan was reviewed once more. Rows R10 to R21 keep those findings. The figures named in
the last column are schematic runs on sky130A unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - Every ring and buffer stage was P-heavy at every corner (N 64 times the P, while the lvt
       P carries 114 to 1523 times the N's current per um), so the ring did not start at ff_hot
       below 0.30 V and ring_core drew 493 of the 502.5 pC at tt.
     - high
     - Each stage is balanced at ff_hot by stacking minimum P (two stacks of eight in the pull-up,
       sixteen in the feedback P) against 48 repeated 0.42 um N in each pull-down position, with
       the N p-wells in one deep n-well at vin. ss_cold takes the spread.
     - The ring rows with 20 mismatch samples at every corner, input_charge_typical, and the
       bare-ring runs before and after, recorded in the design notes.
   * - R11
     - PG rose at 0.588 V in the whole circuit at tt, because the detector lagged the real
       charging rate by 2.5 ms, while the slow-ramp bench read 0.496 V.
     - high
     - The whole bench prints VOUT where PG first rises through VOUT/2 (whole.vout_pg_rise), and
       the row whole_pg_rise holds it to 0.42 to 0.58 V at every corner. The detector's slow-ramp
       trip is set about 40 mV lower (0.453 to 0.461 V), with a sense stack of four W 1 L 1.5
       units, so that its lag at the real charging rate stays inside the row.
     - whole_pg_rise at every corner: 0.545 V at tt, 0.508 V at ss_cold and 0.527 V at ff_hot,
       each with one PG rise and no fall (``signoff sim signoff/lake_ember.toml whole --corner
       C``, commit 0adce3a). Measurement tests of the first rise, of a PG that never rises and of
       broken raw files.
   * - R12
     - The model was judged at the input where its pump was fitted, so model_agreement read its
       own fit residue.
     - high
     - The pump is fitted at 0.12 and 0.30 V, with a gain law that falls off exponentially
       towards low VIN, and judged at 0.20 and 0.15 V.
     - model_agreement at every corner and model_agreement_150mv at tt, in every sign-off run.
   * - R13
     - The model's ring frequency had no temperature law.
     - medium
     - The ring law (EKV form in VIN) is fitted at 0 and 70 C, its scale as a power of absolute
       temperature and its threshold and slope factor as straight lines.
     - model_period_27c at tt, where 27 C was not fitted.
   * - R14
     - The detector's threshold compared a P stack with an N leak bank, so the skewed corners
       pulled it to 0.424 and 0.570 V.
     - high
     - The rows pg_threshold_rising_mismatch and pg_hysteresis_mismatch hold 20 fixed-seed
       samples at each of the three corners. A trip between like devices in weak inversion rises
       with absolute temperature and, with the lag of R11, does not fit inside 0.42 to 0.58 V, so
       the trip still compares a P stack with an N leak bank. Two pairs of narrow short P beside
       an eight-unit leak bank, the device that the fs corner moves most, now lift the trip at fs,
       and are cut off while PG is high.
     - The mismatch rows at every corner, and the sf and fs runs of the pg bench in the design
       notes (commit 6295e56): 0.542 and 0.520 V at sf, 0.444 and 0.478 V at fs, at 0 and 70 C.
   * - R15
     - ``make test`` in a fresh clone stopped with "No module named pytest".
     - medium
     - Every make target that runs Python builds a virtual environment from requirements.txt
       first, and ``.ci/run`` uses the same target.
     - ``make test`` in a fresh clone with an empty HOME (70 passed).
   * - R16
     - The kick comment gave 2.5 fC for a 2.5 aC kick, and a short whole run printed a partial
       input charge.
     - low
     - The comment gives the true charge. A whole run with fewer than 300 periods prints no
       charge, so input_charge_typical fails.
     - The measurement tests of a 299- and a 300-period run; the ring bench with a kick ten times
       smaller, in the design notes.
   * - R17
     - The geometric centre of the corners left the stage 2.5 times P-heavy at ff_hot.
     - high
     - The stage is balanced at ff_hot, not at the centre, and the N is built from repeated
       0.42 um devices, not fingers.
     - The ring rows with samples at every corner; bare-ring samples at ff_hot, ff at 0 C and
       ss_cold, recorded.
   * - R18
     - Centring with wide N alone spent the charge row before the buffer.
     - high
     - The N p-wells sit at vin, which halves the N width for the same balance. The bare ring
       draws 0.191 pC a period at tt and 200 mV.
     - input_charge_typical; the bare ring's charge a period, recorded.
   * - R19
     - The load budget on VOUT was three to five times loose at ss_cold.
     - high
     - The pg bench takes Rout from the ring period of the whole run at each corner (61.7 Gohm
       at ss_cold, 1.12 Gohm at tt, 0.075 Gohm at ff_hot). The hysteresis switch shorts the upper
       three of the four sense units while PG is high, so it moves a tap and adds no pull-up
       beside the stack.
     - pg_load_drop and pg_step_drop at every corner (drops of 1.0, 3.8 and 1.3 mV and steps of
       0.08, 0.39 and 0.08 mV at tt, ss_cold and ff_hot, ``signoff sim signoff/lake_ember.toml pg
       --corner C``, commit 1dc5827); whole_vout_300_every_corner.
   * - R20
     - A p-well tied to the stage input clamps the driving stage.
     - high
     - No p-well is tied to a stage input. The ring's and buffer's N share one deep n-well with
       the p-wells at vin.
     - The ring bench at ss and 70 C among the crossings in the design notes.
   * - R21
     - Fitting the model at the inputs it is judged at.
     - medium
     - Every block run of the model bench is at 0 or 70 C, the pump's at 0.12 and 0.30 V and the
       ring's at 0.12, 0.25 and 0.30 V; no fit point is a judged point.
     - The model rows above, and the planted circuit faults pump_clock_load_10p and
       pump_flying_caps_half, which the model's own VOUT row (model_vout_300) must catch.
       pump_clock_load_10p is not caught, because its faulty copy cannot be simulated at
       ss_cold, and stays listed in the pending list.

Review of the built design
--------------------------

The landed design (ring_core drawn, the model, the datasheet) was run at its corners and at the
crossings, and the plan for the charge was read again. Rows R22 to R25 keep those findings, and
B1 and B2 cases found later at ff and 0 C and at ss and 70 C. The figures are from the runs that
the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - One fixed P/N ratio cannot hold the hot end and the skewed corners. The ring swung 0.849 at
       ff_hot and 0.772 at ss and 70 C at 120 mV, did not start at sf or fs at 120 mV, and did not
       start at sf and 0 C even from 0.30 V.
     - high
     - The stage is a little N-heavy at ff_hot with a feedback P twice as deep as the pull-up, so
       the ff_hot swing is designed to at least 0.88. ss at 70 C, which sits about 6.4 times
       further N-heavy at the same temperature, trades directly against it, and sf at 0.30 V
       needs about 60 times more P than a stage that starts at ff_hot and 120 mV. Both stay on the
       pending list with three recorded attempts each, and the start-up inputs at sf and fs are
       measured and published.
     - The ring rows with 20 samples at every corner; ``make vmin`` at sf and fs at 0 and 70 C and
       ``make crossings``, recorded in the design notes and the datasheet.
   * - R23
     - The model's input charge was two to three times the transistors' (416.3 against 220.8 pC
       at tt), while VOUT agreed.
     - medium
     - The model's core current is the ring's switching charge, its weak-inversion crowbar, its
       leakage over the period and the forward-biased p-well junctions, each fitted at 0 and 70 C,
       with the pump's own charge taken out of the ring runs it is fitted from.
     - The row model_input_charge (model.qin_error_pct at most 20%) at every corner.
   * - R24
     - The listed charge levers reach about 180 pC at best.
     - medium
     - The drawn core's charge was traced by block and by net, the ring stage, the buffer and the
       pump switches were re-sized together, and ring_core was redrawn with a third of the
       switched wiring.
     - input_charge_typical; the breakdown by block and by net in the design notes.
   * - R25
     - CI printed no CPU figure, and the budget on a 2-core machine was nearly spent.
     - medium
     - ``.ci/run`` prints its wall time and CPU seconds, the background sign-off included, also
       when a step fails. The decks of the drawn core solve with KLU, about a third faster, and
       every run of CI feeds a row or a planted fault.
     - The CI line, recorded in the README: 1449 s wall and 8,233 CPU s in the clean-clone run of
       commit 5a73bfc, and 1423 s wall and 9,792 CPU s with the hand-over (commit afa710c).
   * - B1
     - At ff, 0 C and 200 mV, VOUT reached 0.592 V in 300 periods, the pump's input N settling too
       slowly. A MIM store of 8.9 pF hid it.
     - medium
     - Ideal 10 pF store, input N W 7.5.
     - whole_vout_300_ff_cold.
   * - B2
     - A hand-over switch widened to 27 and 23 units left VOUT at 0.443 V after 300 periods at ss
       and 70 C.
     - high
     - 18 and 15 units; an lvt N beside the VMAIN half carries the sharing.
     - whole_vout_300_ss_hot; handover_closed_delta.

Review of the hand-over
-----------------------

The plan for the hand-over switch into the main converter was reviewed before it was built. Rows
R26 to R29 keep the failing cases, and the figures are from the runs that the design notes name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - No lvt device fits the open switch: a minimum lvt P leaks 0.49 nA at tt, which holds VOUT
       under the trip, and a regular P at L 0.15 um has an on/off ratio between ss 0 C and ff
       70 C of only 0.5. The plan's Rout at tt was also half the real value.
     - high
     - Every device that is off while the switch is open is a regular device near L 0.25 um,
       except an lvt N beside the VMAIN half, which holds almost no voltage while off. The
       switch is two halves in series whose middle node is held at vss while open, so VMAIN sees
       only junctions. The hand-over's current from VOUT is held to 10 mV across the pump's Rout
       from the present periods (1.25 Gohm at tt, 70 Gohm at ss_cold, 85 Mohm at ff_hot), and the
       controller draws 100 pA (5 Gohm).
     - handover_leak_drop on the release bench at every corner; the whole bench with the
       hand-over in place (whole_vout_300_every_corner).
   * - R27
     - A release on "VMAIN above VOUT" cannot be seen through a closed switch, so the store rides
       up with VMAIN and every pump stage passes current back into VIN.
     - high
     - The release comes from an absolute VMAIN level, about 1.35 V, from a detector supplied from
       VMAIN only while the switch is closed. The benches ramp VMAIN with a current source (30 nA
       in the hand-over bench, 20 nA in the release bench), never a step.
     - handover_release_chain, handover_reverse_chain and handover_vout_max on the hand-over
       bench; handover_release and handover_reverse_current with 20 mismatch samples on the
       release bench; the planted fault handover_well_at_vout.
   * - R28
     - A hand-over that conducts from power-up, or a latch that wakes closed, loads the store with
       the controller from the start, and no bench would see it.
     - medium
     - The hand-over bench runs lake_ember from 0 V with the VIN ramp and VMAIN on 2 pF and
       5 Gohm, with no operating point for the latch to take.
     - handover_vmain_before_pg (VMAIN at most 50 mV until PG rises) at every corner.
   * - R29
     - The latch holds only while C_MAIN < C_STORE (V_rise / V_release - 1), 2.9 pF for a release
       of 0.35 V at a 0.453 V trip.
     - medium
     - The low-level release sits near 0.3 V, and the bound on C_MAIN is in the datasheet's pin
       and operating-condition tables.
     - handover_closings (exactly one) in the hand-over bench at every corner; the low-level
       release run at ss_cold in the design notes.
