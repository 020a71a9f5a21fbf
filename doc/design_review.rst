Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who worked concrete cases through it
with only the specification and the plan in hand. A second review of the plan added cases 10 to 12. Rows 13 to 19
come from a review of the as-built first cut, given only the specification and the as-built plan of
the architecture document. Rows 20 to 26 come from runs of the committed first-cut decks at tt and
ss_cold. Rows 27 to 36 come from a review of the reworked plan (the architecture document after the
gain rework and the drawn core), given only the specification and that plan, and worked by hand. Row 37
comes from the crossing runs with the extracted core. Rows 38 to 45 come from a review of the plan after
the divider revision of row 37, given only the specification and that plan, and worked with runs of the
committed circuits. Rows 46 to 52 come from a review of the plan with its Model and Production test
sections, given only the specification and that plan, and worked by hand or with scratch runs of a
toy quad on the kit's models. Rows 53 to 56 come from a review of the as-built project with its CI run,
worked with runs of the committed benches and a sequencer bench written apart from the project. Rows
57 to 59 come from a review of the plan after the merged extraction view, the gate-waveform noise
weighting and the sequencer's two clears, given only the specification and that plan, and worked with
runs of the committed benches. Rows 60 to 63 come from a review of the plan after the third noise
attempt (more transconductor current, shorter quad loads and the current division in the noise
estimate), given only the specification and that plan, and worked by hand and with scratch decks of
single blocks rebuilt on the kit from the plan's sizes. Rows R11 to R13 are the project's copy of the
shared review of the plan after the specification stood (R10 and R14 belong to the power-down work and
are not built yet). Rows 64 to 72 come from a review of the plan for the drawn signal path and the header
loops, given only the specification and that plan before the loops were built, and worked by hand and
with scratch decks of the stages and loops on the kit's models, with ideal amplifiers. Row 73 comes from a
run of the model bench after the noise reference was corrected. Rows 74 to 79 come from a review of the plan
for the temperature tilt of the stage 1 and transconductor bias, given only the specification and that plan
with the first tilt's sizes, and worked with scratch decks of the bias, the header stages and one side of
the RF chain on the kit's models. Every row below is a fault that was argued with a failing case; a row that a
run showed wrong says so and names the run. The last column names the run or test that
covers the fix, and says so where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With code 15 at the bottom of the string (zero overdrive), a 90 um triode still conducts about
       3.7 mS in weak inversion, so code 15 loses about 6 dB. Square-law taps crowd codes 14 to 10 into
       a few millivolts of overdrive, giving one 6 dB step and then steps near 0.2 dB.
     - Breaks cg_code15 and threatens gain_step_min
     - Code 15 ties the triode gate to vss through its own leg of the tree. Taps 14 to 0 are placed
       from the kit model's simulated conductance, weak inversion included.
     - gain_steps (gain_range, gain_step_min), rx_tran (cg_code15), and the tap generator
       ``tools/dac_taps.py`` with its committed output
   * - R2
     - A transconductor drawing 7 mS from 1 mA a side needs about 1.1 V of summed overdrive, so the
       header drops out at ss, -20 C and 1.62 V. Holding its output at 0.55 V instead puts the NMOS in
       weak inversion with a port-referred IIP3 near -23 dBm.
     - Breaks cg_code15 or iip3
     - The transconductor NMOS runs in strong inversion (0.25 to 0.3 V overdrive, 0.8 mA a side), and
       a small current through its self-bias resistor holds its output about 0.25 V below its input. The
       DAC string is fed by a wide PMOS source that needs 0.1 V or less.
     - rx_tran at ss_cold, the block bench ``mix_static`` at ss_cold. The iip3 row is not built yet
       (model).
   * - R3
     - Stage 2 of the LNTA at 1 mA a side has an input admittance near 18 mS, so stage 1 would need a gm
       of 67 mS for a gain of 3 at match. Conversion gain falls to 9 to 14 dB and noise figure rises.
     - Breaks cg_code15_tt, cg_code15 and nf_dsb
     - Each stage is budgeted as Yin = gm - A GL. Stage 2 has RF2 near 0.8 kohm at 0.4 mA a side, for an
       input admittance near 3.5 mS.
     - The block bench ``lnta_ac`` (A1, A2, Rin), rx_tran. nf_dsb is not built yet (model).
   * - R4
     - With the LO AC-coupled on chip, a DC differential at lo_p and lo_n never reaches the CML gates, so
       every static bench measures a balanced quad that commutates nothing.
     - Breaks psrr as measured and model_agreement
     - The LO input is DC-coupled through a centre-tapped 2 x 50 ohm termination held at the CML input
       common mode. A generator connects through external DC blocks. Static benches drive the common
       mode +-0.4 V through 50 ohm a side.
     - gain_steps and psrr print the on and off switch currents of each state. model_agreement is not
       built yet.
   * - R5
     - With about 0.5 V of differential LO and a switching voltage near 0.33 V, both switches conduct for
       a large part of the cycle, and the commutation factor falls 7 to 10 % below 2/pi.
     - Thin margin on model_agreement
     - The model takes the commutation factor per corner from a transient of the quad with its LO
       buffer. The LO swing is kept at least twice 2I/gm,sw at ss_hot. Built: the model bench reads
       a commutation factor of 0.570, 0.574, 0.542 and 0.578 at tt, ss_cold, ss_hot and ff_cold with the
       extracted core, and 0.589 at ss_hot on the schematic, so the drawn core costs 8 % there (design
       notes, Noise on the drawn core).
     - model bench at every corner (model_agreement)
   * - R6
     - IM3 estimated as 3 HD3 from one tone understates the quad's IM3 by 9.5 dB or more.
     - Thin margin on iip3
     - IM3 comes from two-tone block transients. The tone plan is that of case 12. Built: the RF chain
       with a static LO and the quad with its LO running, each with two tones, cascaded coherently.
       The model reads 0.7 to 1.0 dB below the whole receiver's two-tone record at each corner.
     - model bench (iip3); ``make two-tone-record``
   * - R7
     - A one-clock strobe on the last cycle of a 128-clock dwell leaves 20 ns before the code changes,
       and code 15 has no last cycle while test_en stays high.
     - Breaks the production-test function
     - Strobe rises SETTLE clocks after each code change and stays high to the end of the dwell. Code 15
       has exactly one window. Strobe falls at once when test_en falls. The DAC filter time constant
       stays below 180 ns at ss with R and C high. Built in the sequencer RTL. Code 0 starts on the
       first clock edge after test_en rises, so it too gets at least SETTLE whole clocks before its
       strobe (64.44 clocks in ``make test-sweep`` at ss_hot, 63.44 before that change).
     - sequencer bench (self-checking, 0 failures); fault strobe_one_clock_late
   * - R8
     - The constant-gm core is a positive-feedback loop with no 0 dB crossing, so a phase margin for it
       has no value.
     - Breaks the stability row as first worded
     - The stability row covers the negative-feedback loops (LNTA stages with the balun, the
       transconductor self-bias). A loop whose gain stays below 0 dB counts as 180 degrees, with its
       peak gain printed. The bias core is shown by the startup bench.
     - stability and startup at all four corners
   * - R9
     - The offset row had no corners key, and faults and layout checks were not counted, so CI was
       about 170 CPU minutes rather than 125.
     - Thin margin on the 30-minute CI target
     - The offset row runs at tt only. Faults other than the model's are aimed at short benches.
     - The time of each check in the CI log
   * - R11
     - At ss, -20 C, 1.62 V with passives low the Gm carries its current only with about 0.09 V across a
       header in triode. A replica fed from a PMOS source copies the short ratio, and a triode header
       passes most of the supply ripple to its stage.
     - The header loop as first written cannot work, and psrr loses margin
     - An amplifier drives each header gate. The first loops sensed the NMOS of a scaled replica, and
       row 66 replaced that with a reference of the header's own fingers whose drain the amplifier holds
       at the header's drain. The gate stays inside its range at the four corners and five crossings,
       and each stage carries 99.6 to 100.6 % of its ratio (header_loops block bench on the design with
       the bias tilt, 2026-12-24). psrr runs at ss_rc_low in the crossings configuration.
     - header_loops block bench at nine conditions, stability (header loops), psrr at ss_rc_low
       (``signoff/squall_rx_crossings.toml``, CI)
   * - R12
     - Drawing the transistors cost 1.7 to 2.2 dB of gain, and the passives still to be drawn sit on
       the most sensitive nodes, so centring before drawing them wastes the work.
     - Eats the floor and noise margins
     - The passives were drawn first and the gain was centred on the drawn path. Drawing them cost
       0.86 dB of gain at tt and 1.02 dB at ss_hot, and took nf_dsb at ss_hot to 8.07 dB before the
       loops and the centring (Design notes, Whole signal path drawn).
     - rx_tran, s11 and the model on the extracted path at four corners (CI) and five crossings
       (``signoff/squall_rx_crossings.toml``, CI), and ``make extraction-check``
   * - R13
     - nf_dsb near 7.8 dB at the slow corners against a 7 dB target, the in-phase IIP3 at -15.38 dBm at
       ff_rc_high against -14 dBm, and 1.49 mW left under 25 mW at tt pull against each other.
     - The targets pull against each other
     - The phased IIP3 was built first and judged against the receiver's two-tone. It reads within
       0.1 dB of the in-phase sum, because the two stages' products lie within about 12 degrees of each
       other, and both read 0.6 to 1.5 dB under the receiver at the seven conditions, so the row keeps
       the in-phase sum (Design
       notes, Model). Stage 1's current is the lever that pays for the noise (Design notes, Centring).
     - The model bench with both sums, ``make two-tone-record`` at nine conditions, ``make targets``
   * - 10
     - The startup row measures settling to a final value taken from the same transient. If the start-up
       circuit fails, the bias stays at leakage, "settles" at once, and passes, while benches that start
       from an operating point still find the live state.
     - Would pass a receiver that powers up dead
     - The final value comes from the live operating point at the same corner, which must lie within
       30 % of the designed 20 uA. A ramp that ends more than 5 % away from it prints a settling time of
       the whole run, with the reason.
     - startup at all four corners
   * - 11
     - If gain follows code_in through a clocked register, the gain code is frozen in the patch, where
       the tester clock is absent. A synchronous clear never sees test_en fall while the clock is stopped,
       so a restarted sweep starts at 15 with no strobe.
     - Breaks normal gain control and test restart
     - With test_en low, gain follows code_in combinationally. test_en low clears the sequencer state
       asynchronously. Both are tested with clk stopped. Built as stated in the sequencer RTL.
     - sequencer bench, directed cases with clk stopped; reset test (0 unknown outputs)
   * - 12
     - The gating IIP3 figure used tones 10 MHz apart, whose IM3 products fall on second-order products,
       while the specification names 4.125 MHz. The self-bias corner near 3 MHz makes the spacing matter.
     - Can pass a receiver that misses iip3
     - Tones at 2413.125 and 2417.25 MHz with the LO at 2400.75 MHz, all multiples of 4.125 MHz, in a
       242.4 ns window that holds every product on its own bin. Built in the model bench and in the
       two-tone record.
     - model bench (iip3); ``make two-tone-record``
   * - 13
     - The transconductor's PMOS-NMOS inverter with its header needs about 1.67 V at ss, -20 C and
       1.62 V, so the header leaves saturation, the Gm current falls and its supply rejection with it.
     - Thin margin on cg_code15 and psrr at ss_cold
     - Held in part. The header drops to 0.85 mA and gm to 8.3 mS a side at ss_cold (``mix_static``),
       yet the rows hold there: cg_code15 15.83 dB and psrr 54.5 dB (rx_tran and psrr at ss_cold). The
       stack's headroom is reworked with the corners; it stands in ``signoff/pending`` as
       ``gm_header_headroom``.
     - rx_tran and psrr at ss_cold; block bench ``mix_static`` at ss_cold
   * - 14
     - LNTA stage 1 leaves its header about 0.1 to 0.2 V at ss_cold, so its current falls to about
       2.2 mA and the gain and match thin out.
     - Thin margin on cg_code15 and s11 at ss_cold
     - Held in part. The LNTA draws 2.2 mA (69 % of tt) at ss_cold (``lnta_ac``), but S11 is -14.4 dB
       there and the worst corner, ss_hot, gives -12.7 dB (s11). Reworked with the corners; it stands in
       ``signoff/pending`` as ``lnta_header_headroom``.
     - s11 at all four corners; block bench ``lnta_ac`` at ss_cold
   * - 15
     - Port to quad, the RF current a side is about 0.09 A per volt at the 50 ohm port, so a 1 mA quad
       tail is fully steered near -29 dBm of input, well under the -15 dBm of iip3.
     - Can break iip3
     - Fixed. The gain was moved toward the quad and the tails raised (design notes, Receiver). The
       model bench reads an IIP3 of -12.93, -13.73, -11.45 and -12.72 dBm at tt, ss_cold, ss_hot and
       ff_cold with the extracted core, and the quad alone -2.98 dBm at tt referred to the port.
     - Not built yet (model and its two-tone record); block bench ``two_tone`` at tt meanwhile
   * - 16
     - The gain DAC's RC filter and the sequencer's SETTLE count are set in separate places; a filter
       slower than the settle time gives strobes on a moving gain.
     - Breaks the production-test function
     - The rule of R7 stands: the filter time constant stays below 180 ns at ss with R and C high. A
       mixed run drives the DAC and gain shunt on transistors at ss_hot from the sequencer RTL through
       a whole sweep. The filter time constant reads 94.4 ns, and the worst code is within 0.0009 dB
       of its final gain at its strobe.
     - ``make test-sweep`` at ss_hot (recorded in the design notes, outside CI)
   * - 17
     - nf_dsb, iip3 and model_agreement have no bench, and model_agreement needs the transistor gain at
       code 0 as well as 15.
     - Leaves three rows unjudged
     - Built. The model bench runs the whole receiver at codes 0 and 15 with the rx_tran plan in the
       same run, and prints cg_error_db (0.32 dB at tt, 0.43 dB at worst at ss_cold).
     - model bench (nf_dsb, iip3, model_agreement)
   * - 18
     - The four corners skew transistors, resistors and capacitors together. A fast corner at 85 C and
       1.62 V, or a slow resistor against fast transistors, is not run.
     - Unjudged corners
     - Held. The one crossing tried, ff at 85 C and 1.62 V, gives a bias of 27.07 uA, 35 % over the
       designed 20 uA (startup bench at that point). The crossing runs stand in ``signoff/pending`` as
       ``crossing_runs``.
     - Not built yet (crossing runs)
   * - 19
     - A hand estimate of the balun's 25 nH shunt inductor, with its Q of 10, put the match of the
       LNTA input at risk of missing s11.
     - Would break s11
     - Wrong: the s11 bench reads -17.4 dB at tt and -12.7 dB at its worst corner, ss_hot, at codes 0
       and 15, with that inductor in the bench's balun.
     - s11 at all four corners

   * - 20
     - two_tone read -18.8 dBm at -45 dBm a tone and -18.5 dBm at -35 dBm, third order all along the
       chain. The LNTA (25.3 dB port to output) and the quad's conversion were the largest terms, and
       both grew with the gain ahead of the quad.
     - Breaks iip3
     - Fixed at the cause. The gain ahead of the quad was cut (Cc1 of about 200 fF divides the LNTA
       output by about 3.4 at the Gm input, stage 2 at 0.7 mA a side with 500 ohm feedback) and given
       back in the quad loads (about 240 ohm a side), with 1.2 mA tails. two_tone on the schematic at
       -35 and -45 dBm a tone: -12.56 and -12.62 dBm at tt, -14.63 and -14.83 at ss_cold, -12.16 and
       -12.08 at ss_hot, -11.69 and -11.76 at ff_cold, with IM3 rising 29.8 dB for 10 dB at tt.
       After the divider revision of row 37 they read -12.83 and -12.90 at tt, -13.92 and -14.14 at
       ss_cold, -11.79 and -11.64 at ss_hot, -12.49 and -12.59 at ff_cold (IM3 rising 29.7 dB for 10 dB
       at tt). The gating figure waits for the model.
     - two_tone at the four corners at two levels; iip3 pending (model)
   * - 21
     - With less gain ahead of the quad, the transconductor, quad and loads count more in the noise,
       and no bench estimated the DSB noise figure.
     - Breaks nf_dsb
     - The block bench noise estimates the DSB noise figure from ``.noise`` of each block (RF chain in
       both sidebands at the quad input, quad and LO buffer at the IF weighted by the time in
       transition that the commutation factor gives, tails converted like the signal). The first
       reworked chain read 7.98 dB at tt and 8.67 dB at ss_hot. A larger LO tail, a 200 fF Cc1 and
       20 % more stage 1 current bring it to 6.92, 6.33, 7.65 and 6.97 dB at tt, ss_cold, ss_hot and
       ff_cold. After the divider revision of row 37, with another 20 % of stage 1 current, it reads
       6.80, 6.53, 7.94 and 6.59 dB. The stage 1 NMOS is the largest device term at every corner.
     - noise at the four corners; nf_dsb pending (model)
   * - 22
     - rx_tran at code 0 gave a conversion range of 15.3 dB at tt and 13.9 dB at ss_cold, while
       gain_steps read 17.16 and 16.00 dB.
     - Breaks gain_range in conversion
     - Cause: about 70 mV of common mode at twice the LO on the quad sources reaches the triode through
       Cc2, and with its filter cap to vss the triode's gate stood still, so the ripple modulated it and
       turned part of the RF current into image current at the same IF. The filter cap now returns to
       sense. On the reworked chain the conversion range is 20.43, 18.67, 19.17 and 21.42 dB at tt,
       ss_cold, ss_hot and ff_cold (rx_tran at codes 15 and 0 on the schematic). gain_steps with the extracted
       core reads 20.09 and 18.36 dB at tt and ss_cold, 0.34 and 0.31 dB under that range, so the
       static figure no longer overstates it. Both keep more than 3 dB over the 15 dB limit.
     - gain_steps at the four corners (gain_range, gain_step_min); rx_tran at code 0
   * - 23
     - cg_code15 read 15.83 dB at ss_cold, 0.83 dB above the limit before extraction.
     - Thin margin on cg_code15
     - After the divider revision of row 37 the schematic reads 19.17 to 21.12 dB and the extracted
       core 16.42 to 18.97 dB over the four corners (rx_tran), so the extracted core keeps 1.42 dB over
       the limit, and 15.39 to 21.16 dB at the crossings.
     - rx_tran at the four corners with the extracted core
   * - 24
     - The LNTA headers kept 0.1 to 0.2 V at ss_cold (69 % of the tt current) and the transconductor
       header left saturation.
     - Thin margin on cg_code15 and s11
     - Headers at L = 0.5 um from 10/0.5 references. Every header and tail was in saturation at the
       four corners and the crossings before the noise rework (operating points of the receiver), and
       after it the stage 1 header keeps 35 mV at ss_cold and the tails 50 mV at ss_hot (operating
       point of the noise bench). The headers were not read again at the crossings.
     - mix_static and lnta_ac at the corners and crossings
   * - 25
     - The stability bench found each loop by a resistor's instance name, which extraction renames.
     - Leaves stability unjudged on the extracted core
     - Each loop is found by the nets that its resistors join, in the whole receiver with the given
       rf_core. It reads the same on the schematic and on the extracted core.
     - stability at the four corners with the extracted core; tests/test_stability_probes.py
   * - 26
     - ``squall.measure.tone`` resampled 64 points a period, so the LO residue folded into the IF
       (18.776 dB against 18.678 dB at tt).
     - Biases cg_code15 by 0.1 dB
     - Exact integration over the simulator's own steps (18.679 dB on the same waveform).
     - tests/test_measure.py, a 300 mV residue at 4.80 to 4.82 GHz on a 10 mV IF tone
   * - 27
     - By the plan's own figures the noise estimate was 8.67 dB at ss_hot and 8.19 dB at ff_cold.
     - Breaks nf_dsb
     - Fixed at the four corners as in row 21 (7.94 dB at ss_hot now). At the crossings the estimate
       reads 9.45 dB at ff, 85 C and 1.62 V with low passives and 8.16 dB at ss with low passives
       (make crossings), after three recorded attempts (Design notes, Noise at the crossings). The
       model bench, which now runs at the crossings too, reads 7.06 and 7.39 dB there with the third
       noise attempt (make crossings of 2026-12-23), so crossing_noise is closed.
     - noise at the four corners and at the crossings
   * - 28
     - The block gains of the plan multiply to 23.8 dB at ss_cold against 20.1 dB from the receiver,
       so either the 22 dB ceiling or the model's agreement breaks.
     - Breaks model_agreement if the model takes these figures
     - Held in part. The block benches use ideal 20 uA references, and the bias block gives 14.9 uA at
       ss_cold, so the blocks overstate the gain there. The receiver itself stays under 22 dB
       (rx_tran, every corner and crossing). The model must take its block figures with the bias block
       at the same corner. Fixed in the model bench, which simulates its blocks inside the whole
       receiver with the bias block, so the bias current at each corner is in every block figure.
     - model bench (model_agreement at every corner)
   * - 29
     - The LNTA and Gm currents fall 27 % at ss_cold with ideal references, which a saturated header
       should not allow.
     - Unjudged headroom
     - Held in part. The headers stay above their saturation voltage, but with 0.2 V across them
       against 0.9 V on their reference diodes they lose current to channel-length modulation. The
       whole-receiver figures include it (two_tone at ss_cold, -14.83 dBm).
     - two_tone and rx_tran at ss_cold
   * - 30
     - The production-test logic is missing from the plan.
     - Breaks the sequencer and flow rows
     - Built: the sequencer RTL with its self-checking bench and reset test in Icarus, and its flow on
       sky130hd at the slow and fast corners.
     - sequencer and flow benches
   * - 31
     - The model rows have no bench, and a whole-receiver IIP3 with tones 4.125 MHz apart at the
       rx_tran plan needs an 8 us window.
     - Breaks nf_dsb, iip3, model_agreement
     - The window finding is wrong for the plan used: the tone plan of row 12 puts every tone on a
       4.125 MHz grid with the LO at 2400.75 MHz, in one 242.4 ns window. The model bench is built on
       that plan.
     - model bench; ``make two-tone-record``
   * - 32
     - gain_steps measures a static quad, while the ripple of row 22 changes the range in conversion.
     - Unjudged gain_range in conversion
     - Held. Every code is run in conversion against gain_steps with the extracted core at the four
       corners. The range in conversion is 20.20, 18.37, 18.67 and 21.30 dB at tt, ss_cold, ss_hot and
       ff_cold, within 0.12 dB of gain_steps, every step rises, and the smallest is 0.77 dB (ff_cold,
       code 14 to 15). The middle codes lose up to 0.61 dB less in conversion than in gain_steps,
       because the quad's input conductance is higher in its balanced state (Design notes, Gain steps
       in conversion).
     - ``make conversion-steps`` (rx_tran at codes 0 to 15 and gain_steps, four corners); gain_steps
       at the four corners
   * - 33
     - The nets between the drawn core and its passives carried no wire load once the core was
       extracted, and each 30 fF on the Gm gate costs about 0.4 dB.
     - Unjudged cg_code15 and s11
     - Fixed. rf_passives carries estimated wire loads of 10 to 20 fF on every net that crosses to the
       drawn core, which cost 0.1 to 0.15 dB on the schematic at tt and ss_cold.
     - rx_tran and s11 with the extracted core
   * - 34
     - The Gm NMOS saturates only while its threshold exceeds the level shift of 0.25 V plus the ripple.
     - Unjudged headroom
     - Wrong. The shift is 0.31 V at tt and the NMOS threshold is 0.51 to 0.67 V over the corners and
       crossings, so the NMOS keeps 0.24 V or more over its saturation voltage (mix_static prints it).
     - mix_static at the corners and crossings
   * - 35
     - The start-up window of 30 % around 20 uA mostly tests process spread, and a hot crossing with
       low resistors runs at about 27 uA.
     - Thin margin on startup
     - Fixed. The live operating point must hold gm times RB within 20 % of one, which the constant-gm
       core keeps at 0.91 to 1.02 over the corners and crossings, while a dead core reads zero.
     - startup at the four corners and at the crossings; the fault startup_injector_off
   * - 36
     - The IF common mode was given as vdd - 0.085 V, and the quad's single-device ABBA order leaves
       each switch's centroid off the axis under a gradient.
     - Cosmetic; unjudged offset
     - Fixed. The common mode is given from the runs, and each switch is drawn in two halves placed
       symmetrically about the centre (sw1 sw3 sw4 sw2 sw2 sw4 sw3 sw1 between the dummies).
     - The layout picture; offset at tt with the extracted core
   * - 37
     - With the extracted core the crossings read 13.95 dB at ff, 85 C and 1.62 V with low passives,
       14.09 dB at ss, -20 C and 1.62 V with low passives, and 21.22 dB at ff, -20 C and 1.98 V with
       high passives (rx_tran), a 7.3 dB spread against the 7 dB between the limits. The Cc1 divider,
       a MIM cap against the Gm gate capacitance, moved 2.1 dB between passives low and high at tt.
     - Breaks cg_code15 at the crossings
     - Fixed. A 170 fF MIM cap across the Gm gates, Cc1 of 13.5 um, LNTA stage 1 at 187 times its
       reference and quad loads of about 300 ohm (Design notes, Gain across the passives). The
       crossings read 15.84, 15.39 and 21.16 dB, and the four corners 16.42 to 18.97 dB.
     - The rows of signoff/squall_rx_crossings.toml (cg_code15, gain_range, gain_step_min, s11 at the
       five crossings, extracted core); make crossings
   * - 38
     - The noise bench feeds every block from an ideal 20 uA reference. With each reference set to the
       bias block's current at that corner (19.17 uA at ss_hot, 15.1 uA at ss_cold) the estimate reads
       8.16 dB at ss_hot and 7.95 dB at ss_cold, against 7.94 and 6.53 dB with 20 uA. At the crossings
       with low passives it reads 7.91 and 7.74 dB rather than 9.45 and 8.16 dB.
     - Breaks nf_dsb at ss_hot
     - Held open. The model takes its block figures with the bias block at the same corner (row 28).
       It reads 8.07 dB at ss_hot on the schematic, in line with the scratch run, and 9.61 dB with the
       extracted core, so nf_dsb misses at ss_hot and ss_cold and stays pending (design notes, Noise on
       the drawn core). The header currents of row 40 are part of the fix.
     - model bench at ss_hot, schematic and extracted; nf_dsb pending
   * - 39
     - The product of the budget's block rows gives 22.69 dB at ss_cold against 19.17 dB from rx_tran
       on the schematic, and 20.02 against 21.06 dB at ff_cold, while tt agrees within 0.02 dB.
     - Breaks model_agreement if the model takes these figures
     - Fixed, as row 28. The spread is the bias block's current (15.1, 19.2 and 24.1 uA at ss_cold,
       ss_hot and ff_cold), which the block benches leave out and the model bench includes.
     - model bench (model_agreement at every corner)
   * - 40
     - The PMOS headers carry 70 to 75 % of their mirror ratio at ss_cold and 68 % at ss_rc_low (stage 1
       2.10 mA in the receiver at ss_cold against 187 x 15.1 uA), while their vds exceeds vdsat. Each
       header sits near 0.2 V and its diode reference near 0.75 V, and l = 0.5 um leaves that
       difference in the current.
     - Thin margin on nf_dsb and cg_code15 at ss
     - Held open. A reference that sees the header's own vds (a diode over a scaled replica of the
       stage it feeds) and a check of each header's current against its ratio at every corner are the
       fix. A longer header alone leaves 13 % at l = 1 um and 8 % at l = 2 um (scratch mirror run at
       ss_cold, not committed). Pending as header_ratio.
     - Operating points of the receiver from a scratch copy of gain_steps (not committed)
   * - 41
     - At the crossings the extracted conversion gain keeps 0.39 dB at ss_rc_low, 0.84 dB at ff_hot_low
       and 0.84 dB under 22 dB at ff_rc_high.
     - Thin margin on cg_code15 at the crossings
     - Held. The crossings are now rows of the project's own configuration, so a change that loses the
       margin fails CI.
     - signoff/squall_rx_crossings.toml
   * - 42
     - The plan gave 19.91 mW at tt, while rx_tran reads 21.06 mW after the stage 1 current rose.
     - Cosmetic
     - Fixed in the architecture document.
     - power at tt (rx_tran)
   * - 43
     - rx_tran takes 3 to 3.7 CPU minutes a corner and offset runs the same transient for each of its
       10 samples, so CI needs about 50 CPU minutes, over the 30 minute aim on one core.
     - CI time
     - Held. signoff runs the samples and corners in parallel. ``.ci/run`` on a fresh clone took
       10 min 50 s of wall time on 8 cores, with all three configurations.
     - .ci/run wall time
   * - 44
     - The plan said the start-up bench wants the final current within 30 % of 20 uA, which ff, 85 C and
       1.62 V with low resistors (27.07 uA) would fail, while the bench judges gm times RB.
     - Cosmetic
     - Fixed. The plan gives the bench's own criterion, gm times RB within 20 % of one.
     - startup at the four corners and at the crossings
   * - 45
     - The plan's headroom figures come from block benches with ideal references. In the receiver the
       quad tails keep 0.672 V against 0.356 V at ss_hot, and the headers read as in row 40.
     - Cosmetic
     - Fixed. The plan quotes the receiver's operating points beside the block figures.
     - Operating points of the receiver from a scratch copy of gain_steps (not committed)
   * - 46
     - With the bias block's currents the noise estimate reads 8.16 dB at ss_hot, and the headers at 68
       to 90 % of their ratio and the extracted core's lower gain ahead of the quad push it further
       over 8 dB.
     - Breaks nf_dsb at ss_hot and ss_cold
     - Held open. The model bench confirms it: 9.61 dB at ss_hot and 9.38 dB at ss_cold with the
       extracted core, 8.07 dB at ss_hot on the schematic (design notes, Noise on the drawn core). The
       first attempt on the drawn core (quad dummies on vss, LNTA inputs moved off the stage 1 outputs)
       is committed and reads 9.25 and 9.08 dB. More transconductor current with shorter quad loads,
       measured on its own, read 8.62 and 8.42 dB and is not committed. The rest of the fix is the
       header ratio of row 40. nf_dsb and header_ratio stand in ``signoff/pending``.
     - model bench at every corner
   * - 47
     - The transition time is read from c as a trapezoid, which gives about 50 % of the period at
       c = 0.57, while a toy quad's switches both carry more than 10 % of the tail for 18 % of it. The
       estimate also leaves out the noise folded from 3LO +- IF, which adds up to 0.23 of each white
       term after the balun.
     - Can judge nf_dsb wrongly in either direction
     - Built for the weighting, held open for the folded terms. The model bench freezes the quad at 32
       equally spaced phases of its transient's gate waveform and takes the mean of their ``.noise``
       (design notes, Quad noise weighted by its gate waveform). The switches' noise averages 14 to
       17 % of its balanced value there, against the trapezoid's 39 to 50 %, and nf_dsb fell by 0.15
       to 0.46 dB. The ``.noise`` points at 7.19 and 7.21 GHz for the folded terms are not built,
       and the nf_dsb row in ``signoff/pending`` says so. The noise block bench keeps the trapezoid.
     - tests/test_noise.py (square-wave gate, gate held at the crossing, uneven phases, missing and
       garbled phase files); model bench at every corner (merged extraction view, 2026-12-23).
       Folded terms not built yet
   * - 48
     - eta from an impedance found by ideal current drive misses the current that a running quad takes
       by 0.2 to 0.5 dB in a toy, and by 0.6 to 0.9 dB if Cc2 sits in neither impedance.
     - Thin margin on model_agreement
     - Held. The bench splits the quad from the transconductor by ammeters on the quad's side of Cc2,
       so Cc2 is inside Z_o, and Z_q comes from the quad's own transient with the LO running. The same
       run reads the current into the quad from the whole receiver: 6.48 against 6.48 mS at code 15
       and 0.59 against 0.58 mS at code 0 at tt.
     - model bench (its stage-by-stage notes at codes 0 and 15)
   * - 49
     - The ripple at twice the LO modulates the triode at code 0 and raises the code-0 gain in
       conversion by about 0.2 dB in a toy (0.3 dB at 70 mV), which neither the model's AC runs nor
       gain_steps see.
     - Thin margin on model_agreement at code 0
     - Held. The model's remaining error is at code 0, where the receiver reads 334 ohm of conversion
       against 325 ohm in the quad's own run (0.32 dB at tt, 0.43 dB at ss_cold), in line with this
       case. The range in conversion is recorded beside gain_steps (row 32).
     - model bench (model_agreement); ``make conversion-steps``
   * - 50
     - If the gain were referred to the emf on one side and to the port voltage on the other, or the
       larger error were taken with its sign, a model 1.5 dB off at code 0 could pass.
     - Can pass a model that misses model_agreement
     - Held. The model and the receiver both refer the gain to the port voltage, and the error is the
       larger absolute difference. A test holds opposite signs in both orders.
     - tests/test_model.py (worst error cases)
   * - 51
     - A clear written on negedge test_en with the bench starting test_en low leaves strobe X until a
       clock arrives, and a count that starts at 1 gives code 0 only 63 periods.
     - Breaks sequencer_reset under that coding
     - Held. strobe is test_en AND the window flop, gain follows code_in while test_en is low, and the
       reset test drives its clear after time 0. Code 0 starts counting on the first edge after test_en,
       and the bench checks that its first strobe comes 64 to 65 periods after test_en.
     - sequencer bench (reset test and first-strobe check)
   * - 52
     - A window cut at 242.4 ns instead of 1 / 4.125 MHz leaks the IF's DC into the IM3 bins.
     - Breaks iip3 if coded so
     - Held. The window is 1 / 4.125 MHz exactly, the tone measure interpolates at both ends and
       refuses a window that is not a whole number of periods, and every output is differential.
     - tests of the tone measure; model bench
   * - 53
     - Magic's netlist of rf_core holds 1025 separate fingers, so rx_tran takes 163 s a corner against
       17 s on the schematic and the model bench about 590 s. A clean-clone ``.ci/run`` took 28 min 23 s
       of wall time and 171 CPU minutes on 8 cores, near 90 minutes on 2 cores against the 120 minutes
       that a landing may take.
     - Threatens every landing on a small machine
     - Fixed. ``make layout`` extracts the core with Magic (capacitance only) and merges the fingers that
       share all four nets, model, size and junction geometry into 52 kit instances with ``m`` and
       ``mult``, and every configuration signs off on that view through its ``extracted`` key.
     - ``make extraction-check`` (design notes, Merged extraction view), tests/test_extraction.py, and
       the CI wall and CPU time in the README
   * - 54
     - The two-tone record, the conversion steps, the datasheet plots and the crossing runs in the README,
       datasheet and design notes were made on the core before its first noise attempt, and the README's
       crossing table repeated the four-corner figures of gain_range and gain_step_min.
     - Cosmetic
     - Fixed. Each record was run again on the committed core and its figures replaced, and the
       crossing table gives each crossing's own figure.
     - ``make two-tone-record``, ``make conversion-steps``, ``make plots``, ``make crossings`` and
       ``signoff run`` of the crossings configuration, runs of 2026-12-23
   * - 55
     - The sequencer cleared on ``rst_n & test_en``, so an rst_n pulse while test_en is low made no edge
       on the clear. After power-up with test_en low, an rst_n pulse and test_en raised, the whole first
       sweep ran in Icarus with gain and strobe unknown.
     - Breaks sequencer_reset for that sequence
     - Fixed. Each of rst_n and test_en clears the state on its own edge. The reset test holds the
       power-up sequence and counts the unknown outputs through code 0's window: 650 on the old RTL,
       0 now.
     - sequencer bench (sequencer_reset), flow bench on the routed netlist
   * - 56
     - gain_steps, s11 and psrr read lo_cm at an operating point with their own 1.55 V and 0.75 V LO
       sources on it through 50 ohm, so the static LO states sat around 1.150 V and not the bias
       block's common mode (1.118 V at ss_cold).
     - Cosmetic (no figure moved by more than 0.005 dB)
     - Fixed. Each deck lifts its LO sources for the operating point that gives lo_cm.
     - gain_steps, s11 and psrr (design notes, LO common mode in three benches)
   * - 57
     - The tails' white noise is referred through the IF transimpedance, so all of it counts, while at
       f_LO +- IF only the static division d of it enters the switches and the rest returns through Cc2.
       The quad and tail parts are also held against the source noise that reaches the quad in the
       static state, where in conversion only eta of it does. Worked from the bench's own ``.noise``
       files, nf_dsb reads 8.43 dB at ss_hot and 8.40 dB at ss_cold instead of 8.79 and 8.78 dB.
     - nf_dsb reads about 0.37 dB high at the slow corners (still over 8 dB either way)
     - Fixed. The tail term is scaled by abs(d) squared and the switches, loads and LO buffer term by
       (abs(d) / eta) squared, with d and eta at code 15 passed into the noise figure. On the core as it
       then stood nf_dsb read 8.43 dB at ss_hot and 8.40 dB at ss_cold. The noise block bench measures
       neither division, applies none and says so.
     - Model bench at the four corners (2026-12-23); tests of known divisions in both orders and of
       missing or garbled divisions (tests of the noise estimate)
   * - 58
     - The model bench runs four ngspice processes whatever ``-j`` says (206 % CPU at ``-j 1``), and
       ``make extraction-check`` and ``make conversion-steps`` add their own jobs on top.
     - Makes the wall time of CI and of shared runs hard to predict
     - Fixed. The bench runs ``MODEL_JOBS`` ngspice processes (one when unset), the Makefile passes
       half the machine's cores (one below four cores), and an unparsable or non-positive value fails.
     - Tests of the job count; model bench at one and two processes (tt, 2026-12-23)
   * - 59
     - The architecture's budget table quotes 18.97, 16.42 and 16.73 dB of extracted conversion gain,
       where the committed core reads 19.41, 16.95 and 17.35 dB (rx_tran and the model's receiver runs).
     - Cosmetic
     - Fixed. The budget table was rerun on the design after the third noise attempt (block benches,
       rx_tran and two_tone of 2026-12-23) and reads 19.60, 17.28, 17.67 and 19.69 dB extracted.
     - rx_tran at the four corners (signoff sim on the committed design, 2026-12-23)
   * - 60
     - The plan shows no ngspice run with the sequencer driving the DAC and gain shunt, since rx_tran
       sets the code by parameter. A gate-level counter of the kit's cells clocked at 50 MHz took 998 s
       for 1.28 us at a 10 ps step, so a whole 41 us sweep would take hours.
     - A gate that settles late at some corner would go unseen
     - Held as built, and widened. ``make test-sweep`` runs the sequencer RTL through d_cosim, not as
       gates, against the DAC and gain shunt on transistors, and now does so at all four corners in 2 min
       39 s. Every code lies within 0.0023 dB of its final gain at its strobe. It stays outside CI
       because the code steps are a production-test function and rx_tran judges the receiver.
     - make test-sweep at tt, ss_cold, ss_hot and ff_cold (2026-12-23)
   * - 61
     - At ss, -20 C, 1.62 V and passives low the transconductor header, now at 170 times its reference,
       sits near 0.14 V against about 0.15 V of saturation voltage and passes about 61 % of its ratio
       (scratch deck). A replica reference restores the ratio at ss_cold but leaves no operating point
       at ss_rc_low, where the NMOS gate-source and PMOS source-gate voltages take 1.45 to 1.5 V of the
       1.62 V. The estimated code 15 gain there is 15.6 dB.
     - Thin margin on cg_code15 at ss_rc_low
     - Held open. The receiver reads 15.85 dB at ss_rc_low (rx_tran, extracted core), and mix_static
       gives 2.29 mA of the 3.4 mA ratio there. The Gm header is part of header_ratio, which stays in
       ``signoff/pending``, and a replica reference is not taken up because of the headroom shown.
     - rx_tran at the crossings (signoff/squall_rx_crossings.toml, CI); mix_static at ss_rc_low
   * - 62
     - The plan put the Gm NMOS threshold at 0.51 V or more and its margin over saturation at 0.24 V or
       more, while a scratch deck reads 0.45 V and 0.15 to 0.21 V at ff, 85 C and 1.62 V. The level
       shift of 10 uA through 25 kohm is 0.25 V, not 0.31 V.
     - Text only (the NMOS stays saturated under the signal swing)
     - Fixed in the plan. It now gives the simulated margin, at least 0.24 V at every corner and
       crossing (0.26 V at ff_hot_low and 0.24 V at ff_rc_high, mix_static), and the shift as the
       simulated 0.31 V at tt, with the injector named as a half-size copy of the reference.
     - mix_static at the corners and crossings (2026-12-23)
   * - 63
     - Three figures of the plan did not follow from its own numbers: quad loads of about 300 ohm (230 ohm
       in its table), 1.2 mA tails (56 times 20 uA is 1.12 mA) and 0.15 mA a tone at the quad.
     - Text only
     - Fixed. The plan gives 230 ohm, the tails' simulated 1.18 mA (mix_static) and the model bench's
       quad test current, 0.13 mA at tt and 0.16 mA at ff_cold. The review found the noise referral
       right as written, because the tails' term is their undivided current taken at the IF.
     - mix_static and the model bench (2026-12-23)
   * - 64
     - The Gm's level-shift injectors took their gate from the header gate, which the loop now drives. At
       ss_rc_low the loop pulls that gate to about 0.7 V, the injectors carry 38 to 42 uA instead of
       11 uA, the Gm output falls below 0.1 V and its NMOS leaves saturation (scratch sweep).
     - Breaks cg_code15 at ss_rc_low
     - The injectors have their own 10/0.5 diode (hi_gm) in the header loops, and carry 7.6 to 15.8 uA
       at the four corners and five crossings with the Gm output at 0.34 to 0.60 V (Design notes,
       Header loops).
     - header_loops block bench at nine conditions, rx_tran at ss_rc_low (crossings configuration, CI)
   * - 65
     - A Gm replica at 1/170 is narrower than one finger of the stage, needs 34 mV more gate voltage at
       the same current density, and at ss_rc_low drives the gate to 0 V while still short of balance.
     - Breaks the gate range at ss_rc_low
     - No replica of the stage is used. The reference is four fingers of the header's own geometry
       (24/0.5), so it needs no scaled inverter (row 66).
     - header_loops block bench at nine conditions (gate voltage and amplifier headroom)
   * - 66
     - With the kit's mismatch on, the replica loops gave the Gm 103 % +- 18 % of its ratio and the LNTA
       stages 107 % +- 21 % and 99 % +- 16 % (20 seeds at tt), against about 3 % for the old diode
       mirrors, because the replica and reference NMOS are near 1.2/0.15 um. That is about +-1.5 dB of
       gain at 2 sigma.
     - Thin margin on every gain row in silicon
     - A PMOS reference of the header's geometry sits on the header gate, and the amplifier holds its
       drain at the header's drain, so the header passes its width ratio whether saturated or in
       triode. 20 fixed-seed samples give 3.2, 2.0 and 3.1 % sigma at tt and 2.6, 2.1 and 4.1 % at
       ss_rc_low, against 20 to 38 % for the replica loops in the same deck.
     - A scratch operating-point deck with ``signoff sim --samples 20`` (not committed), and psrr with
       10 samples at four corners and ss_rc_low (CI)
   * - 67
     - With the ratios of the diode mirrors, the loops add 0.45 mA to the stages at tt and about 0.24 mA
       of their own, which leaves 0.25 mW under 25 mW.
     - Thin margin on power
     - The ratios were set from the tt currents under the loop (78, 27.5 and 71 with 24/0.5
       references). The loops take about 0.2 mA at tt with the bias sink currents.
     - rx_tran at tt (power row, CI)
   * - 68
     - gm times RB does not follow 1/RB: for the Gm it spans 107 to 130 over the seven conditions, which
       moves the gain by -0.74 to +0.93 dB about tt.
     - Text only, thin margin on the gain target
     - The plan no longer claims that the gain follows the poly alone. The design is centred from the
       simulated gain at the seven conditions (Design notes, Centring).
     - ``make targets``
   * - 69
     - With the header gate held to vdd, a header in triode still passes vdd ripple to its drain (76 %
       at ss_rc_low), so a MIM on the gate cannot fix it.
     - Text only
     - No gate MIM was added. The loops hold each gate to vdd within 0.93 to 1.20 at 1 and 10 MHz, and
       the psrr row at ss_rc_low judges what the differential symmetry leaves.
     - psrr at ss_rc_low (crossings configuration, CI), header_loops block bench (gate transfer)
   * - 70
     - A rule that picks the phased IIP3 only where it agrees with the receiver's two-tone needs that
       two-tone inside each bench run, which no CI run has.
     - Would break iip3 at ff_rc_high in CI
     - The choice is one constant of the model bench, set from ``make two-tone-record`` at the nine
       conditions. The phased sum read 0.78 to 1.18 dB under the receiver, outside the 0.5 dB, at all
       nine (design with the bias tilt, 2026-12-24), so the row reads the in-phase sum everywhere, and
       the crossings configuration judges it at the five crossings.
     - iip3 at four corners and five crossings (CI), the two-tone record
   * - 71
     - The last clean CI run took 10 min 51 s, and the model at three crossings with psrr at one adds
       about 13 CPU minutes, so CI will pass 10 minutes of wall time on 8 cores.
     - Thin margin on the CI time aim
     - The wall time of the clean CI run is measured and given in the README with its CPU time.
     - The clean-clone CI run of this change
   * - 72
     - The header's gain from gate to current spans 3.5 mS at ss_rc_low to 34.5 mS at ff_cold, so the
       loop gain moves by 20 dB, and the stability bench had no header loop.
     - Thin margin, and a stability requirement not covered
     - The three loops are in the stability bench, swept from 1 kHz, because a loop whose header is in
       triode crosses over low (0.47 MHz for the Gm loop at ss_rc_low with the bias tilt). Phase margins
       are 56.6 to 85.1 degrees at the four corners and five crossings (Design notes, Header loops).
     - stability at four corners (CI), and at the five crossings from a scratch configuration
   * - 73
     - The model held its 50 ohm source at circuit temperature, so nf_dsb read 0.77 dB low at 85 C.
     - Breaks nf_dsb
     - Source referred to 290 K, stage bias tilted (rows 74 to 79).
     - nf_dsb at nine conditions (CI), ``tests/test_noise.py``
   * - 74
     - With the whole sinks on the tilt leg, stage 1 and the transconductor fall to 0.58 of their old
       current at ss_cold. The review put nf_dsb there at 7.5 to 8.3 dB, and the model read 8.02 dB
       (fourth attempt, Design notes, Noise figure at 85 C).
     - Breaks nf_dsb
     - Each sink takes about two thirds of its tt current from the core and one third from a steeper
       tilt, which keeps 0.71 of the old current at ss_cold. The model reads 7.02 dB there.
     - nf_dsb at ss_cold (CI)
   * - 75
     - At ss, 1.62 V, 85 C with the passives low the stages draw the most current, and with the sink
       17 to 20 % high the transconductor's header gate would have to go below 0.3 V.
     - Thin margin
     - None in the circuit. The header_loops bench at that condition holds every ratio within 0.32 %,
       with gates at 0.73, 0.96 and 0.69 V and 77 to 90 mV of headroom (run of 2026-12-24). The
       condition is not a crossing of the CI, and stability was not run there.
     - header_loops at ss_rc_low with temp=85 (``benches/crossings.toml``, outside CI)
   * - 76
     - The tilt amplifies the feed's and the diode's mismatch. 80 scratch samples gave a sink sigma of
       8.7 % against 4.4 % for a core-mirrored sink, about 0.7 dB of gain sigma.
     - Thin margin
     - None. The final split keeps the sigma, because its steeper tilt amplifies more: 80 scratch
       samples at tt give 8.8 % for the stage 1 sink (4.7 % core-mirrored), 1.3 % between the stage 1
       and transconductor sinks. A larger feed and diode would lower it and were not tried. No row is
       judged on gain or noise under mismatch, and a die with a 9 % low sink would lose about 0.7 dB of
       gain and read about 0.4 dB more noise at the hot corners.
     - Scratch mismatch run of the bias leg with the final sizes (80 samples, 2026-12-24), not in CI
   * - 77
     - With the whole tilt the code 15 gain falls about 4.3 dB at ss_cold, to about 16.4 dB.
     - Thin margin on cg_code15
     - The split of row 74. The model bench reads 18.00 dB of transistor gain at ss_cold and 17.59 dB
       at ss_rc_low, the lowest of the nine conditions.
     - cg_code15 at ss_cold and the crossings (CI)
   * - 78
     - The plan's tt sink currents were 4 to 6 % above the core-mirrored ones, which puts the power at
       tt at 24.75 to 24.95 mW.
     - Thin margin on power
     - The sinks were trimmed to about 3 % above the old at tt, and rx_tran reads 24.63 mW.
     - power at tt (CI)
   * - 79
     - Stage 2 stays on the core while stage 1 tilts, so the two stages no longer sit at one bias
       voltage and RF2 carries 74 to 152 uA of DC at the extremes.
     - Text only
     - The architecture says so. Stage 2's devices stay saturated (0.31 V of margin at the hot case).
     - Architecture, Bias
