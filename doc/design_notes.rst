Design notes
============

Each note records a first design that missed, why it missed, and what fixed it. Figures come from the
block benches named in each note, at tt unless a corner is named.

LNTA
----

Regular-threshold first cut
   With nfet_01v8 and pfet_01v8 the inverter needed 0.78 V and 0.86 V, which left the header 0.16 V at
   tt, and the regular PMOS reference needed 1.33 V for 20 uA. The LNTA drew 2.0 mA rather than 3.2 mA
   (``lnta_ac``). Every LNTA device is now lvt.

Stage 2 gain and noise
   The first lvt cut (RF1 400 ohm, RF2 800 ohm, stage 2 PMOS 48 um) gave A2 of only 1.31, an input
   resistance of 80 ohm a side and a noise figure of 7.5 dB for the balun and LNTA, with the stage 1
   NMOS noise equal to the source's. The stage 2 PMOS was doubled, RF2 raised to 1 kohm and RF1 to
   600 ohm, and a 25 nH shunt inductor (Q of 10) was added to the balun to complete the match. The
   noise figure estimate from ``.noise`` is now 5.8 dB.

Longer stage 1 NMOS
   A stage 1 NMOS of L = 0.25 um, tried for lower flicker and thermal noise, raised the noise figure to
   7.3 dB and S11 to -9.3 dB because of its added capacitance. L stays at 0.15 um.

Header ratios
   A stage 1 header of 120 times the reference gave 2.21 mA a stage, because the header runs at 0.5 V
   drain-source against 0.81 V in its reference. Ratios of 130 and 42 give 3.20 mA for both stages.

Feedback resistor of stage 1
   RF1 of 750 ohm lowered the noise figure to 5.5 dB but raised S11 to -14.3 dB at tt, so 600 ohm was
   kept for margin over the corners.

Current at ss_cold (closed by the headers below)
   At 1.62 V and -20 C the inverters need 1.43 V, which leaves the header 0.19 V, and the LNTA current
   falls to 2.2 mA (69 % of tt). Gains and match still hold (A1 11.5 dB, A2 7.2 dB, S11 -16.5 dB in
   ``lnta_ac``). Doubling the header width gained only 0.16 mA. This is left for the corner work.

LNTA gain above its budget
   Port to LNTA output, the gain is 25.7 dB against the 19.3 dB first budgeted, so the first whole
   receiver read 26.9 dB of conversion gain at tt (rx_tran), over the 22 dB limit. The quad loads were
   cut from 209 ohm to 78 ohm a side, which gave 18.8 dB at tt. Estimated wire loads added to the LNTA
   and transconductor then took 0.65 dB, and 84 ohm loads bring it back to 18.8 dB at tt and 15.8 dB
   at ss_cold (rx_tran). The larger swing at the Gm input is a risk for iip3, which is judged once the
   model exists.

Headers at L = 0.35 um
   With the headers at L = 0.35 um, stage 1 drew only 53 % of its tt current at ss_cold, lost to
   channel-length modulation at 0.2 V across the header. The headers are now L = 0.5 um from 10/0.5
   references (stage 1 1302 um at 130 times, stage 2 660 um at 66 times), and keep 0.23 V against
   0.13 V of saturation voltage at ss_cold and 0.19 V against 0.15 V at ss with low resistors
   (whole-receiver operating point).

Stage 2 linearity
   RF2 cut to 500 ohm alone barely moved stage 2's third-order term and raised the noise estimate by
   0.5 dB, because at a fixed gm/id the stage's distortion follows the swing that stage 1 hands it.
   Stage 2 now runs at 0.7 mA a side with 500 ohm feedback (two_tone).

Balun shunt inductor
   With the reworked LNTA the 25 nH shunt gave -9.8 dB of S11. 21, 18, 15 and 12 nH were tried and
   18 nH (Q of 10) gives the best match, -13.6 dB at tt and -12.4 dB at ss_hot (s11).

Transconductor
--------------

Header current
   A header 80 times its 2 um reference gave 1.36 mA rather than 1.6 mA (``mix_static``). The header
   has about 0.4 V across it against about 0.65 V on the diode, and the short PMOS loses current to the
   difference. The header was widened to 92 times the reference (184 um), for 1.50 mA.

Header dropout at ss_cold (closed by the headers below)
   At 1.62 V and -20 C the header has only 0.13 V across it and enters triode. The transconductor
   current falls to 0.85 mA and its gm to 8.3 mS a side, 1.6 dB below tt (``mix_static`` at ss_cold). A
   wider device pair (PMOS 96 um, header 368 um) reached 1.0 mA and 9.4 mS but raised the input load
   from 159 fF to 203 fF a side, which falls on LNTA stage 2, so it was not adopted. The headroom of
   the stack is to be reworked with the corners.

Header at L = 0.5 um
   The header is now 1002/0.5 at 100 times a 10/0.5 reference, with a 264 um PMOS pair. It keeps
   0.23 V against 0.13 V of saturation voltage at ss_cold, where the first cut had 0.13 V and left
   saturation, and 0.18 V against 0.15 V at ss with low resistors (whole-receiver operating point).

Narrower NMOS
   A 16 um NMOS was more linear but raised the gate voltage until the header left saturation at tt.
   The Gm input swing is cut instead by the 140 fF Cc1 against the Gm input capacitance, about a
   quarter, which took the largest third-order term out of the chain (two_tone).

Header slip
   A header of 138 times its reference drew 2.5 mA and put the receiver at 21.8 mW at tt (rx_tran).
   It is 100 times, 2.1 mA.

Gain shunt
----------

Shunt width
   At 100 um the triode took only 13.3 dB at a gate of 1.3 V (7.3 dB at ss_cold), and 16.7 to 17.5 dB
   at 0.25 V over its threshold (``mix_static``). That left too little room for a 21 dB range under the
   1.52 V that the string can reach. At 140 um in 28 fingers it takes 19.5 dB at 1.4 V at tt and 20 dB
   at 1.5 V at ss_cold. The current division at code 15 falls from 0.941 to 0.932 (0.08 dB).

Quad
----

Commutation factor above 2/pi
   The first commutation factor read 0.72, because the IF load was taken from an AC run with the quad
   balanced, where the output resistance of the short switches pulls the load down to 334 ohm. With the
   switches treated as current sources the load is that of the resistors (209 ohm a side then) in
   parallel with the external load, and the factor is 0.60. With 78 ohm loads it read 0.61
   (``mix_tran``).

Junction perimeters
   The first transconductor, quad, shunt, LO buffer, bias and DAC netlists gave drain and source
   perimeters that left out the gate-side edges, below what a drawn device has (the quad switches had
   pd = 2.32 um for 40 um of width). Every MOS now takes its areas and perimeters from the finger count
   (0.29 um diffusions, shared between fingers), as the LNTA already did.

Tails and loads alone
   Doubling the tails, halving the switches and doubling the loads left IIP3 at -18.1 dBm at tt
   (two_tone), because the transconductor still carried 0.45 mA a tone on a 0.77 mA bias. The gain
   had to leave the LNTA and transconductor first, and the loads then rose to about 300 ohm.

Tail noise
   Tails of 1.7 mA at L = 1 um raised the static noise estimate to 7.5 dB, since tail noise near the
   LO converts like the signal. They are now 1.2 mA at L = 2 um and high overdrive. From a 1 um wide
   reference the L = 2 um tail left saturation at ss_hot (0.49 V against 0.56 V). The reference and
   tails were doubled in width (2/2 and 112/2).

Gain at the fast, hot, low-supply crossing
   At ff, 85 C and 1.62 V with low resistors the gain read 14.24 and then 14.80 dB (rx_tran), because
   the Cc1 divider follows the MIM corner. The loads were raised twice, to two 600 ohm legs a side,
   for 15.20 dB there and 20.17 dB at tt.

Noise of the reworked chain
   The first reworked chain read 7.98 dB at tt and 8.67 dB at ss_hot in the noise estimate, with
   the switches half the LO period in transition. A 1.76 mA LO tail cut the transition fraction from
   0.49 to 0.375, Cc1 went from 140 to 200 fF so the transconductor and quad noise count 1.6 times
   less at the port, and stage 1 took 20 % more current with a wider NMOS. The estimate reads 6.92,
   6.33, 7.65 and 6.97 dB at tt, ss_cold, ss_hot and ff_cold (noise). The larger LO swing pulled the
   tail sources 80 mV lower at each crossing of the LO, and the 112 um tails left saturation at
   ss_hot (0.376 V against 0.410 V), so the tails are 140 um.

Gain margin with the extracted core
   With loads cut to hold the schematic under 20.5 dB, the extracted core read 15.82 dB at ss_hot
   (signoff run), because the drawn core and the routes to its passives cost 2.2 to 2.8 dB. The
   loads were raised about 18 %, for 16.88 to 18.13 dB extracted over the four corners (rx_tran).

Bias
----

Regular PMOS in the core
   pfet_01v8 needs 1.17 to 1.4 V of source-gate voltage at 20 uA, which leaves no headroom at 1.62 V.
   The core and its mirrors use pfet_01v8_lvt.

Core current over corners
   The first core (NMOS 4 and 16 um, PMOS L = 1 um) gave 13.9 uA at ss_cold (-30 %) and a 7 % error
   between the PMOS pair at ff_cold (``ctl_bias``). With PMOS L = 2 um, NMOS 8 and 32 um with matched
   fingers and a retuned RB, the core gives -25.6 % at ss_cold and +13 % at ff_cold.

Output resistance of lo_cm
   At one unit of 20 uA the lo_cm node had about 10 kohm of output resistance (51 mV for 5 uA). Four
   units into half the resistor bring it to about 5 kohm.

Header loops
------------

Each of the three PMOS headers (LNTA stage 1, LNTA stage 2 and the transconductor) takes its gate
from a loop in ``header_loops``. Beside each header sits a PMOS reference of the header's own
geometry (pfet_01v8_lvt, L = 0.5 um, four fingers of 6 um) with its gate on the header gate and its
source on vdd, and the bias sink current enters the reference's drain. An error amplifier compares
the reference's drain with the header's drain, which it senses on a gate, and drives the header gate
until the two are equal. The reference then carries the bias current at the header's own vgs and
vds, so the header carries its finger ratio times the bias current whether it is saturated or in
triode.

.. list-table::
   :header-rows: 1

   * - Loop
     - Header
     - Ratio
     - Bias sinks (width in um)
     - Pin current at tt (uA)
     - Stage current at tt (mA)
   * - Stage 1
     - 1872/0.5, 312 fingers
     - 78
     - xmo_lnta1 13.4 on the core, xmt_lnta1 29 on the tilt leg
     - 54.9
     - 4.29
   * - Stage 2
     - 660/0.5, 110 fingers
     - 27.5
     - xmo_lnta2 19.4 on the core
     - 51.0
     - 1.40
   * - Transconductor
     - 1704/0.5, 284 fingers
     - 71
     - xmo_gm 11.92 on the core, xmt_gm 25.82 on the tilt leg
     - 48.6
     - 3.45

Every sink in ``bias`` has L = 1 um and four fingers. The xmo sinks mirror the core's NMOS diode and
the xmt sinks the tilt leg's diode (node nt), which at tt gives about a third of the stage 1 and
transconductor pin currents and rises steeply with temperature (Noise figure at 85 C). Stage 2 stays
on the core, because its current holds the LNTA's intercept at ss_cold. The pin and stage currents
are those of ``header_loops`` at tt with the real bias block, on the present design with the bias tilt
(2026-12-24). Before the tilt the three sinks were 20, 19.4 and 17.8 um wide on the core alone, for
52.8, 51.0 and 47.2 uA at tt (``header_loops``, 2026-12-24). The reference has four fingers and not
two, because two gave 2.9 to 4.6 % of ratio sigma over 20 mismatch samples at tt, at 72 uA less
supply current (the mismatch study below, made before the tilt). A bench that feeds the bias pins
from ideal sources must use the tt currents above. It then holds every stage at its tt current at
every corner, while the tilted bias moves stage 1 and the transconductor well away from it hot and
cold.

Amplifier
   A folded cascode with an NMOS input pair (40/2), because both inputs sit between 0.12 and 0.90 V
   below vdd over the four corners and five crossings. The tail carries 2.5 uA. The PMOS sources
   (16/6) are long and the NMOS mirror is cascoded, because the amplifier's offset enters through the
   header's vds. With the header in triode a millivolt of offset moves the ratio by about 1 mV divided
   by the header's vds. That was 1.6 % at the 63 mV that the transconductor's header had at ss_rc_low
   before the bias tilt, and the header has 121 mV there now. The three amplifiers share a bias of
   their own, about 10 uA from a 280 um by 0.69 um poly resistor into an NMOS diode. It is not mirrored from the bias
   pins, since every pin's current must reach its reference. The remaining error between the two
   drains is 0.30 to 1.44 mV over the four corners and five crossings, largest for stage 2 at
   ff_hot_high. The gate is in range while the amplifier's four output devices stay in saturation,
   and ``header_loops`` prints the smallest margin as ``headroom_*_mv``.

Compensation
   The loop has two high-impedance nodes, the reference drain and the header gate. A 25 by 25 um MIM
   (about 1.3 pF) from the gate to the reference drain splits them. The crossover is then set by the
   amplifier's gm and the MIM, and the header's gate capacitance places the second pole above it. With
   the header in triode the reference's own gain falls, which lowers the crossover at ss_rc_low and
   ss_hot but leaves the margin. The transconductor loop's peak gain is 51.8 dB at ss_rc_low against
   66.5 dB at tt (``stability``, below). The crossover moves from 0.47 MHz (transconductor, ss_rc_low)
   to 4.26 MHz (stage 2, ff_cold), while the phase margin stays between 56.6 degrees (transconductor,
   ff_cold) and 85.1 degrees. A short poly resistor in series with each gate is where ``stability``
   breaks the loop.

Injector gate
   The transconductor's level-shift injectors (xminj_p and xminj_n, 5/0.5) take their gate from
   hi_gm, a 10/0.5 PMOS diode carrying about 17 uA from the amplifier bias. They carry 10.9 uA at
   tt and 7.6 to 15.8 uA over the four corners and five crossings, and the transconductor output
   sits at 0.34 to 0.60 V.

Replica loops
   The loops that these replace compared a scaled replica of each stage's inverter NMOS with a
   reference NMOS fed from the bias. They held the ratio at the corners (0.90 to 1.05), but were
   dropped for three reasons. Their replica and reference NMOS (about 1.2/0.15) were too small to
   match, so the ratio spread over mismatch was about ten times that of a diode mirror (table below).
   The injectors hung on the header gate and carried 38 to 42 uA at ss_rc_low, where the gate is pulled
   low, so the transconductor output fell and its NMOS left saturation. The loop gain moved by about
   20 dB between ss_rc_low and ff_cold. These figures were taken on 2026-12-23, before the bias tilt.

Results
   The loops' operating points at the four corners and five crossings are in the header loops table
   of Architecture, Gain, current and noise budget, where the loops' current includes the three bias
   sink currents, since they pass through the references. The figures in this section that are not
   marked otherwise come from the same ``header_loops`` runs, made with ``signoff sim`` through
   ``benches/blocks/blocks.toml`` at the four corners and ``benches/crossings.toml`` at the five
   crossings on the present design with the bias tilt (2026-12-24).

Start-up
   The same bench ramps the supply over 1 us from all nodes at zero and reads each ratio after 30 us.
   It ends within 0.17 % of the operating point at the four corners and five crossings, the largest
   being the transconductor at ff_hot_low. ``startup`` passes at the four corners, settling at most
   0.19 us at ss_cold (``signoff/squall_rx.toml``, clean-clone CI run of ebf9cf3, present design with
   the bias tilt, 2026-12-24).

Stability
   ``stability`` breaks each loop at its series resistor, with one probe and one mode (``se``) for
   each loop, and sweeps from 1 kHz. The margins come from the receiver with the extracted core on the
   present design with the bias tilt (2026-12-24). The corner rows are from ``signoff/squall_rx.toml``
   in the clean-clone CI run of ebf9cf3. The crossings configuration has no stability row, so the
   crossing rows were run from a scratch configuration kept outside the repository, a copy of
   ``signoff/squall_rx_crossings.toml`` with the stability bench and row added. The bench prints the
   crossover to 1 MHz, so the crossovers below are interpolated from its probe data with
   ``squall.loopgain``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1, PM (deg) and crossover (MHz)
     - Stage 2
     - Transconductor
   * - tt
     - 67.0, 2.154
     - 68.9, 2.567
     - 65.7, 2.178
   * - ss_cold
     - 74.2, 1.158
     - 75.5, 1.446
     - 73.4, 1.145
   * - ss_hot
     - 82.9, 0.567
     - 74.9, 1.407
     - 83.0, 0.531
   * - ff_cold
     - 58.4, 3.653
     - 63.3, 4.257
     - 56.6, 3.709
   * - ff_hot_low
     - 78.5, 1.285
     - 68.8, 2.631
     - 78.8, 1.196
   * - ff_hot_high
     - 65.9, 2.858
     - 64.9, 3.538
     - 64.6, 2.886
   * - ff_hot_low_rc_high
     - 72.6, 1.380
     - 72.1, 1.699
     - 71.8, 1.389
   * - ss_rc_low
     - 84.9, 0.538
     - 79.9, 1.326
     - 85.1, 0.474
   * - ff_rc_high
     - 61.9, 2.429
     - 67.7, 2.691
     - 60.1, 2.459

Supply ripple at the header gates
   The bench drives vdd with an AC source and prints the gate ripple over the supply ripple, which is
   one when the gate follows vdd exactly. Within the loop bandwidth the loop holds the reference's
   current, and the gate moves with vdd or slightly more to cancel the ripple on the header's vds.
   Above it the header's gate capacitance to vdd holds the gate. The figures are from ``header_loops``
   on the present design with the bias tilt (2026-12-24).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 MHz, stage 1, stage 2, Gm
     - 10 MHz, stage 1, stage 2, Gm
   * - tt
     - 1.002, 1.029, 1.004
     - 0.954, 0.993, 0.954
   * - ss_cold
     - 1.064, 1.075, 1.070
     - 0.952, 0.967, 0.950
   * - ss_hot
     - 1.033, 1.043, 1.036
     - 0.952, 0.966, 0.952
   * - ff_cold
     - 0.995, 1.024, 0.997
     - 0.977, 1.040, 0.979
   * - ff_hot_low
     - 1.057, 1.031, 1.068
     - 0.956, 0.984, 0.956
   * - ff_hot_high
     - 1.001, 1.024, 1.003
     - 0.966, 1.014, 0.967
   * - ff_hot_low_rc_high
     - 1.004, 1.028, 1.008
     - 0.950, 0.972, 0.949
   * - ss_rc_low
     - 1.102, 1.194, 1.101
     - 0.957, 0.957, 0.956
   * - ff_rc_high
     - 1.002, 1.026, 1.004
     - 0.958, 1.010, 0.956

Mismatch
   A scratch deck holds the ``header_loops`` bench's circuit and prints only the three ratios from an
   operating point. It was run through ``signoff sim --samples 20`` (the kit's mismatch, seeds 1 to
   20) at tt and at ss_rc_low, once with these cells and once with the cells of the replica loops.
   The ratio is the header current over its ratio times the current at its bias pin, so the bias
   sinks' own mismatch against the core is not included. The study was run on 2026-12-23, on the
   design before the bias tilt, with stage 1's sink 18 um wide on the core, and has not been repeated.

.. list-table::
   :header-rows: 1

   * - Loops
     - Corner
     - Stage 1 ratio, mean +- sigma and range (%)
     - Stage 2
     - Transconductor
   * - Reference loops
     - tt
     - 100.5 +- 3.2 (94 to 109)
     - 100.6 +- 2.0 (96 to 104)
     - 101.0 +- 3.1 (96 to 108)
   * - Reference loops
     - ss_rc_low
     - 100.6 +- 2.6 (96 to 107)
     - 100.9 +- 2.1 (96 to 104)
     - 101.7 +- 4.1 (98 to 116)
   * - Replica loops
     - tt
     - 93.6 +- 32.5 (40 to 160)
     - 106.5 +- 38.0 (41 to 191)
     - 98.7 +- 19.8 (69 to 130)
   * - Replica loops
     - ss_rc_low
     - 94.9 +- 32.7 (38 to 161)
     - 108.1 +- 36.9 (39 to 181)
     - 84.1 +- 11.5 (64 to 104)

In that study the transconductor's header had 63 mV across it at ss_rc_low, and in one sample
(seed 18) only 20 mV, where a 2.6 mV difference between the drains gave 116 % of the ratio. With the
bias tilt it has 121 mV there at the nominal point, so the same offset would move the ratio less, but
the samples have not been rerun.

Receiver with the loops
   Before the bias tilt and the wider stage 1 sink, ``rx_tran`` at code 15 with the extracted core
   gave 19.42 dB of conversion gain and 23.33 mW at tt with these loops, and 19.40 dB and 23.72 mW
   with the replica loops (2026-12-23). The present design's receiver figures are in Architecture,
   Gain, current and noise budget, at the four corners, and under Crossings at the five crossings.

Constant-gm core
   The core's devices were not changed. With the loops the stage 2 current is a fixed multiple of the
   core current, while stage 1 and the transconductor follow the core and the tilt leg together.
   Whether lvt devices in the core make the stages' gm follow 1/R more closely has not been simulated.

Power-down
   Not built. An enable can open the amplifier bias resistor, which stops the three amplifiers and
   the hi_gm diode, and pull each header gate to vdd through a PMOS. With the bias core off the
   references carry no current, so nothing else needs to be switched.

Gain DAC
--------

Diode-connected replica
   A replica with its gate on its drain sits above the 1.10 to 1.13 V that code 14 needs at any
   practical width (1.108 V even at 100 um). The replica's drain is now the string bottom (tap 14) and
   its gate joins the string at tap 5, so it still carries the whole string current into sense.

Step size
   With the 140 um triode, steps of 1.4 dB put code 0 at 1.46 V at tt, above the 1.43 V that keeps the
   top tap under 1.52 V at ss_cold. The taps are placed for 1.3 dB steps, a designed range of 19.5 dB.

Short segment
   The tap script once asked for a 43 ohm segment between the replica gate tap and its neighbour, too
   short for res_high_po. It now moves the replica gate onto the nearest tap when a segment would fall
   under 300 ohm.

String source
   The first string source gave 19.35 uA, needed 0.105 V, and put code 14 14 mV away from the script's
   value. A 160 um source and a string current of 19.5 uA in the script bring it within 1 mV.

Filter time constant
   The filter first had a 144 ns time constant at ss_hot, set by the transmission-gate PMOS near 1.4 V.
   A 2 um switch PMOS and a shorter filter resistor bring it to 98 ns at ss_hot (``ctl_dac``).

Range in conversion
   gain_steps read 17.16 dB at tt and 16.00 dB at ss_cold, while the receiver's conversion range was
   15.32 and 13.97 dB (rx_tran at codes 15 and 0). The quad sources carry about 70 mV of common
   mode at twice the LO, which Cc2 puts on the triode's drain and source. With the filter cap to vss
   the gate stayed still, the ripple modulated the triode and turned part of the RF current into image
   current, which the quad brings to the same IF, so code 0 read high. The evidence: at tt the RF tone
   at the Gm outputs differs by 17.38 dB between codes 15 and 0 in the receiver's transient, and
   averaging gain_steps over eight LO phases gave 17.15 dB. The filter cap now returns to sense, which
   recovered 0.8 dB, and the taps were placed for the range in conversion. On the reworked chain
   gain_steps reads 20.86 and 19.30 dB and the conversion range 20.86 and 19.03 dB at tt and ss_cold
   (gain_steps and rx_tran on the schematic).

Tap script without the kit's compatibility mode
   Run from a bare folder, ngspice read the kit without its compatibility mode and the top tap's
   conductance moved from 44.3 to 43.2 mS. ``tools/dac_taps.py`` now writes the kit's ``.spiceinit``
   beside its decks.

Sequencer
---------

Clear at power-up
   The sweep state was cleared asynchronously by rst_n & test_en. With test_en low from power-up, a
   pulse of rst_n makes no edge on that clear, and in Icarus the state stayed unknown until test_en
   first fell, so the whole first sweep ran with gain and strobe unknown. The reset test now powers
   up with test_en low, pulses rst_n, raises test_en and counts the unknown output bits from then to
   the edge that moves on to code 1. On the previous RTL it counted 650, every bit of all 130
   samples. Each flop is now cleared on an edge of either rst_n or test_en, and the count is 0
   (sequencer bench, RTL, 2026-12-23). Yosys's own reader, which the flow uses, maps the two clears
   onto one reset net through an and2, the same logic as before. read_slang rejects a second
   asynchronous load in one process, so the RTL is not read through it. The routed design reads
   7.85 ns of setup slack, 0.167 ns of hold slack and no route violation, and its netlist passes
   both sequencer tests (flow, routed sequencer, 2026-12-23). The fault strobe_one_clock_late was
   regenerated for the moved lines and still gives 1814 failures on the sequencer bench (run on a
   patched copy, 2026-12-23).

Benches
-------

Supply rejection deck
   The first psrr deck ran one AC analysis over two frequency points and indexed the result, which
   ngspice held as a scalar, and then indexed a vector through a name held in another plot. Every
   mismatch sample failed. It now runs one AC point a frequency and indexes the constant plot directly.

Tone measurement
   ``squall.measure.tone`` resampled 64 points a period of the tone it measured, so a 10 MHz IF was
   sampled at 640 MS/s and the LO residue folded into it. On one rx_tran waveform at tt it read
   18.776 dB against 18.678 dB with 512 points a period. It now integrates the product of the tone
   and the simulator's own piecewise-linear waveform exactly on each step, and reads 18.679 dB. A
   test puts a 300 mV residue at 4.80, 4.81 and 4.82 GHz on a 10 mV tone at 10 MHz, which the old
   method missed by up to 0.26 dB.

Loops by instance name
   The stability bench found each feedback resistor by its instance name, which extraction replaces.
   It now finds each resistor by the two nets it joins, in the whole receiver with the given rf_core,
   and reads 63.72 degrees on the schematic and 64.46 degrees with the extracted first layout at tt.

Switch currents on the extracted core
   gain_steps and psrr printed the switch currents from device probes, which the renumbered devices
   of an extracted core do not have. They print the DC drive at the quad gates instead.

Noise tails below the split quad
   Once the quad was split into its drawn devices and its loads, the noise script no longer
   recognised the tails (now below ``xquad.xdevices``) and counted them as IF noise. It now finds a
   tail at any depth below the quad.

Receiving references in two benches
   The startup and ctl_bias benches each held their own copy of the blocks' receiving references,
   and the ctl_bias copy had kept the first-cut sizes (2 um) after the blocks moved to 10/0.5 and
   2.5/2 references. Both benches now include one bench part, ``benches/parts/bias_loads.sp``. The
   core figures did not move (20.28 uA and gm times RB 0.958 at tt, ctl_bias).

Start-up check over the crossings
   The startup bench held the live bias point within 30 % of 20 uA, and failed at ff, 85 C and
   1.62 V with low resistors, where the core runs at 27.07 uA. The core keeps gm times RB at 0.91 to
   1.02 over the corners and crossings (``ctl_bias``), so the higher current is the constant-gm law
   making up for the lower mobility, not a fault. The bench now holds gm times RB within 20 % of one,
   which still fails a dead core (the fault startup_injector_off reads 130 us).

LO common mode in three benches
   gain_steps, s11 and psrr took lo_cm from an operating point with their own static LO sources
   (1.55 and 0.75 V behind 50 ohm) already on the LO pins. Through the termination the sources hold
   lo_cm near their mean against the bias block's 5 kohm, so the static states were set around
   1.150 V at both corners, while the bias block alone gives 1.153 V at tt and 1.118 V at ss_cold, as
   with the LO AC-coupled in rx_tran. Each deck now lifts the LO sources to 1e12 ohm for its first
   operating point, takes lo_cm there, puts the 50 ohm back and sets the static states 0.4 V either
   side of it. The benches print the common mode they use, and each psrr sample takes its own (1.174 V
   in the first tt sample). The runs below were made with the extracted core and the other blocks as
   schematics, on 2026-12-23 (``signoff sim`` of gain_steps, s11 and psrr at tt and ss_cold). The
   common mode used before comes from a scratch deck (not committed) with the same netlists.

   ========================================  ===========  ===========  ==============  =============
   Bench, figure                             tt before    tt after     ss_cold before  ss_cold after
   ========================================  ===========  ===========  ==============  =============
   lo_cm used (V)                            1.150        1.153        1.150           1.118
   gain_steps, quad gate drive (mV)          676.65       676.91       571.53          568.92
   gain_steps, range and smallest step (dB)  20.41, 1.21  20.41, 1.21  18.78, 1.10     18.78, 1.10
   s11 (dB)                                  -14.59       -14.59       -15.74          -15.74
   psrr, worst of 10 samples (dB)            58.41        58.41        53.22           53.22
   ========================================  ===========  ===========  ==============  =============

   No figure moved by more than 0.005 dB (0.0043 dB in one psrr sample at ss_cold). The quad gate
   drive moved by only 2.6 mV at ss_cold, so the static states were already fully switched.
   The model bench's static LO had the same fault and takes lo_cm the same way. Its nf_dsb, iip3 and
   cg_error_db did not move at their printed resolution at any of the four corners (model bench,
   merged extraction view, 2026-12-23: 6.925, 8.781, 8.792 and 6.140 dB of nf_dsb at tt, ss_cold,
   ss_hot and ff_cold).

Receiver
--------

Third-order intercept of the first cut
   The block bench ``two_tone`` at tt, the whole receiver with tones at 2413.125 and 2417.25 MHz, the
   LO at 2400.75 MHz, 100 ns of settling and a 242.42 ns window, reads an IIP3 of -18.53 dBm at
   -35 dBm a tone, against -15 dBm. Each tone comes out 0.6 dB under its linear value from the gain of
   rx_tran at -40 dBm. The cause is the RF current that reaches the 1 mA quad tails: the LNTA
   and transconductor carry about 6 dB more gain than budgeted, and the 84 ohm loads give it back. The
   gating figure waits for the model.

Layout
------

Name clashes in Magic
   A script procedure named ``snap`` replaced Magic's own command, and instance names with dots
   could not be selected. The procedure is ``grid`` and instance names use underscores.

Via enclosure
   Metal 2 did not enclose the via1 cuts (KLayout m2.5 35 errors, Magic met2.5 145). Stubs start past
   the via and the strap vias are inset.

First layout fault
   The first planted layout fault stopped a contact loop one short, which crashed the build on
   single-finger devices, and a crash is no catch. The fault leaves out the body contacts instead,
   which LVS catches.

Drain-source metal
   Metal 1 over the whole height of every contact put 78 fF on s1 and gave 13.92 dB at ss_cold with
   the extracted first layout (rx_tran). Metal 1 now covers each contact only at its own strap, and
   s1 fell to 49 fF.

Merged extraction view
   Magic's netlist of rf_core holds every finger as its own device (1025), so an extracted rx_tran
   took 163 s a corner against 17 s on the schematic, and the model bench about 590 s. ``make layout``
   now extracts the core itself and merges the fingers that share their four nets (drain and source in
   either order), model, size and junction geometry into one kit instance with ``m`` and ``mult`` set
   to the count, 52 instances in all. Summing the width into one instance with ``nf`` instead read
   0.1 dB lower in conversion gain at tt, because it changes the model's evaluation, so it is not used.
   ``mult`` is set because the kit's mismatch scales with 1/sqrt(l w mult). A scratch deck (not
   committed) of 300 groups at tt, each group as four separate 5/0.15 um fingers, as one instance with
   ``m=4 mult=4`` and as one with ``m=4`` alone, read a drain-current spread of 5.8, 5.9 and 13.4 %, so
   ``m`` alone would give a group the mismatch of one finger.

   ``make extraction-check`` (2026-12-23) ran rx_tran, s11 and the model at tt and ss_hot on both
   views. Every figure agreed to the last printed digit:

   ==========  =======  ========  ========
   Row         Corner   Merged    Fingers
   ==========  =======  ========  ========
   cg_code15   tt       19.4101   19.4101
   cg_code15   ss_hot   17.3537   17.3537
   s11         tt       -14.5884  -14.5884
   s11         ss_hot   -13.7142  -13.7142
   nf_dsb      tt       7.1380    7.1380
   nf_dsb      ss_hot   9.2480    9.2480
   iip3        tt       -13.0750  -13.0750
   iip3        ss_hot   -11.6250  -11.6250
   ==========  =======  ========  ========

   The check ran before the model took the quad's noise from its gate waveform, so nf_dsb there is the
   trapezoid weighting on both views. The merged runs took 93 s of wall time and the finger-by-finger
   ones 1365 s, both at -j 4 on a shared machine.

   On the third noise attempt (Model) the check was run again on 2026-12-23, and every figure again
   agreed to the last printed digit: cg_code15 19.5993 and 17.6657 dB, s11 -14.6866 and -13.7203 dB,
   nf_dsb 6.2650 and 7.7910 dB, iip3 -13.4570 and -11.8980 dBm at tt and ss_hot. Its first run there
   failed, because the model bench on the fingers view (1154 fingers) ran past the 30 minutes that
   signoff allowed it at two processes. The fingers view now gives the bench 90 minutes, and with the
   Makefile's half of the machine's cores (four processes here) the rerun took 45 min 53 s for the fingers view and 1 min 45 s for the merged
   one, beside a CI run.

CI time of the third noise attempt
   A clean-clone CI run on the third noise attempt took 10 min 51 s of wall time and 60.6 CPU minutes
   on 8 cores, all three configurations at SIGNOFF PASS, over the 10 minutes that CI aims at. The
   offset bench's ten mismatch samples at 10 ps were among the longest runs (66 to 105 s each beside
   the rest of CI). At 20 ps the ten samples read within 0.011 mV of the 10 ps figures (3.384 against
   3.373 mV the largest, ``signoff sim`` of offset at tt, 2026-12-23) and took 4.6 CPU minutes in all,
   so the offset bench runs at 20 ps. rx_tran at 20 ps read 0.05 to 0.07 dB below its 10 ps figures at
   the four corners, so the main function keeps its 10 ps step.

   The mismatch rows draw once for each instance, so their samples are other draws on the two views.
   psrr read 53.22 dB worst of 10 at ss_cold finger by finger (CI run of 2026-12-23 before the merge)
   and 53.33 dB on the merged view (``signoff run`` of squall_rx, 2026-12-23). The IF offset read a
   sigma of 2.12 mV over 10 samples finger by finger (same CI run), and 4.30 mV over 10 samples and
   3.31 mV over 30 samples on the merged view (``signoff run`` of squall_rx, and ``signoff sim`` of
   offset with ``--samples 30``, 2026-12-23). The two 10-sample figures differ by more than such
   estimates usually do (a variance ratio of 4.1, near the 97.5 % point of F(9, 9)). The scratch deck
   above shows the merged groups drawing the right spread, and the 30-sample figure lies between the
   two, so the difference is taken as sampling. A 30-sample run finger by finger, which would settle
   it, was not made (about 80 CPU minutes).

Crossings
---------

``make crossings`` runs each block's shortest bench on the schematic at five crossings of the
specified ranges that the four corners do not reach: ff at 85 C and 1.62 V with low passives
(ff_hot_low), ff at 85 C and 1.98 V with low passives (ff_hot_high), ff at 85 C and 1.62 V with high
passives (ff_hot_low_rc_high), ss at -20 C and 1.62 V with low passives (ss_rc_low), and ff at -20 C
and 1.98 V with high passives (ff_rc_high). Its whole-receiver benches, two_tone and the model bench,
run with the extracted core.

The block bench rows below were run with ``signoff sim`` through ``benches/crossings.toml``, one bench
and crossing at a time, on the present design with the bias tilt (2026-12-24). The receiver rows
(gain_steps, s11, rx_tran and the model) come from ``signoff/squall_rx_crossings.toml`` in the
clean-clone CI run of ebf9cf3 on the same design and date. ``lnta_ac``, ``mix_static`` and ``noise``
feed the bias pins from ideal sources at the tt currents (54.9, 51.0 and 48.6 uA), while ``startup``
and ``header_loops`` run the bias block itself, whose core gives 20.28 uA at tt (``ctl_bias`` through
``benches/blocks/blocks.toml``, same date). The header loops' figures at the crossings are in
Architecture, Gain, current and noise budget.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_hot_low
     - ff_hot_high
     - ff_hot_low_rc_high
     - ss_rc_low
     - ff_rc_high
   * - startup, bias core (uA), gm times RB, settling (us)
     - 27.07, 0.92, 0.01
     - 28.53, 0.95, 0
     - 18.52, 0.97, 0.02
     - 21.66, 0.91, 0.18
     - 15.90, 1.02, 0
   * - lnta_ac, S11 (dB), supply (mA)
     - -12.85, 5.88
     - -12.85, 5.90
     - -12.41, 5.87
     - -13.73, 5.92
     - -12.97, 5.88
   * - mix_static, Gm NMOS vds and vdsat (V)
     - 0.45, 0.15
     - 0.36, 0.15
     - 0.43, 0.15
     - 0.61, 0.12
     - 0.37, 0.11
   * - noise block bench, DSB estimate (dB)
     - 9.93
     - 9.95
     - 7.99
     - 5.49
     - 4.85
   * - gain_steps, range and smallest step (dB), extracted core
     - 18.21, 1.02
     - 19.64, 0.83
     - 18.23, 0.85
     - 17.29, 0.97
     - 20.70, 0.69
   * - s11 (dB), extracted core
     - -10.93
     - -10.75
     - -11.12
     - -13.43
     - -12.38
   * - rx_tran, conversion gain (dB), extracted core
     - 17.83
     - 18.56
     - 18.55
     - 17.59
     - 18.36
   * - model, nf_dsb (dB) and iip3 in phase (dBm), extracted core
     - 7.16, -10.82
     - 6.79, -10.99
     - 7.86, -12.15
     - 6.25, -12.44
     - 6.66, -14.04

The core keeps gm times RB between 0.91 and 1.02 at every corner and crossing (``ctl_bias``), so the
higher core current at ff_hot_low and ff_hot_high is the constant-gm law making up for the lower
mobility at 85 C with low resistors, not a fault. With high resistors at 85 C (ff_hot_low_rc_high) the
core gives less than at tt, and the tilt leg is what keeps stage 1 and the transconductor above their
tt currents there.

Every row of ``signoff/squall_rx_crossings.toml`` holds at the five crossings: the conversion gain,
gain range and smallest step, S11, the model's nf_dsb and iip3, and psrr at ss_rc_low, which reads
57.41 dB at its worst of 10 samples. The thinnest are nf_dsb at ff_hot_low_rc_high, 0.14 dB under
8 dB, and iip3 at ff_rc_high, 0.96 dB over -15 dBm. The smallest gain step, 0.69 dB at ff_rc_high, is
more than three times its 0.2 dB floor, and the gain range and conversion gain keep at least 2.29 dB
over 15 dB (ss_rc_low). ff_hot_low_rc_high is the worst crossing for noise, ff_rc_high for the
intercept and ss_rc_low for gain. The whole-receiver two_tone at the crossings is under Two-tone and
test-sweep records, and among them it too is lowest at ff_rc_high. The noise block bench reads 9.93
and 9.95 dB at ff_hot_low and ff_hot_high because its ideal references hold the stages at their tt
currents, far below what the tilted bias gives them at 85 C, it weights the quad by the trapezoid, and
it applies no current division.

The figures below this point, down to Gain steps in conversion, are the history of the design before the
passives were drawn and the header loops built.

Gain across the passives
   The first run of the crossings with the extracted core gave 13.95 dB at ff_hot_low, 14.09 dB at
   ss_rc_low and 21.22 dB at ff_rc_high (rx_tran), a spread of 7.3 dB against the 7 dB between the
   limits. A scratch configuration with tt devices and the passives moved alone (not committed) gave
   16.22, 18.13 and 19.50 dB with passives low, typical and high. A scratch deck (not committed) took
   the static gain at 2.41 GHz stage by stage with a hard-switched LO. From passives high to low at
   tt, the Cc1 divider lost 2.12 dB, the input match 1.13 dB and LNTA stage 1 0.85 dB, while stage 2
   and the Gm gained 1.38 and 0.50 dB from the higher bias current. The divider was a MIM cap against
   the Gm gate capacitance, so its ratio followed the MIM corner. A MIM cap across the Gm gates puts
   MIM on both sides of the divider and loads the LNTA with MIM, whose gain then falls as the MIM corner
   rises. With 15 um and 9 um caps the static gain at tt moved 0.24 dB across the passives, against
   2.2 dB before, and the extracted crossings with 8.9 um load legs read 15.57 to 21.72 dB.

Noise and intercept after the divider change
   The larger MIM load lowers the LNTA gain where the MIM is high, so the Gm and quad count more at
   ss_hot. With 15 um Cc1 and 8.6 um load legs the noise estimate read 8.13 dB at ss_hot and IIP3
   -13.13 dBm at tt. A 27 % larger LO buffer tail, to shorten the switches' time in transition, moved
   the noise at ss_hot by 0.03 dB and was not kept. LNTA stage 1 now runs 20 % more current (187 times
   the reference, with its devices widened to keep their bias), which brought ss_hot to 7.74 dB, and Cc1
   of 13.5 um trades a little of that for the intercept at tt. The quad loads of 9.5 um legs (about
   300 ohm a side) give the gain back, and the intercept does not move with them, because the
   third-order products come from ahead of the quad.

Noise at the crossings
   At ff_hot_low the quad's share of the output noise is 38 %, of which the two tails, the largest
   single terms there, take 16 %. The switches spend 54 % of the LO period in transition, and the
   LNTA's share is 31 % and the Gm's 16 % (block bench noise on the design before the third noise
   attempt, ``make crossings`` of 2026-12-23). Three attempts were run with the block bench noise at ff_hot_low. The divider change
   with 15 um Cc1 and 8.6 um loads moved it from 10.02 to 9.45 dB. The larger LO buffer tail moved it
   from 10.04 to 9.93 dB (with 13 um Cc1 and 9.9 um loads). The stronger LNTA stage 1 gave 9.05 dB with
   15 um Cc1. The design before the third noise attempt read 9.44 dB at ff_hot_low and 8.15 dB at
   ss_rc_low in the same run. None of the three reaches 8 dB at ff_hot_low without more current in the LNTA and the quad. The
   bench feeds every block from an ideal 20 uA, while the bias block gives 27.07 and 21.85 uA at these
   crossings. With those references the estimate read 7.91 and 7.74 dB (design review row 38), so part
   of the miss is the bench itself.

   Since the model bench joined ``make crossings``, the estimate at the crossings comes from it, with
   the bias block's own currents, the quad weighted by its gate waveform and the current division. With
   the third noise attempt it reads 7.06 dB at ff_hot_low and 7.39 dB at ss_rc_low, and before that
   attempt 7.64 and 7.91 dB (model bench, extracted core, 2026-12-23). The block bench now reads 8.57
   and 7.53 dB.

Gain steps in conversion
------------------------

``make conversion-steps`` runs ``rx_tran`` at codes 0 to 15 (its parameter ``code``) and ``gain_steps``
once at each of the four corners, with the extracted core and the DAC, LO buffer and bias as schematics.
It compares the conversion gain code by code with the small-signal gain at the quad sources. Because the
two gains have different references, the difference is taken relative to code 15, where the triode is
off (conversion minus small-signal, each less its own code 15 value). The last run, on the present
design with the bias tilt (commit 9d86414) on 2026-12-24, took 14 minutes with three simulations at a
time beside the two-tone record, gave every figure and ended with status 0.

.. list-table:: Conversion gain at each code and its difference from gain_steps, extracted core (dB)
   :header-rows: 1

   * - Code
     - tt
     - tt difference
     - ss_cold
     - ss_cold difference
     - ss_hot
     - ss_hot difference
     - ff_cold
     - ff_cold difference
   * - 0
     - 0.07
     - 0.09
     - 0.54
     - 0.19
     - 2.87
     - 0.11
     - -2.81
     - 0.09
   * - 1
     - 1.32
     - 0.13
     - 1.79
     - 0.23
     - 4.04
     - 0.13
     - -1.46
     - 0.15
   * - 2
     - 2.59
     - 0.19
     - 3.00
     - 0.26
     - 5.20
     - 0.16
     - -0.06
     - 0.23
   * - 3
     - 3.87
     - 0.23
     - 4.18
     - 0.29
     - 6.32
     - 0.18
     - 1.36
     - 0.31
   * - 4
     - 5.16
     - 0.28
     - 5.34
     - 0.31
     - 7.43
     - 0.19
     - 2.84
     - 0.39
   * - 5
     - 6.46
     - 0.32
     - 6.45
     - 0.32
     - 8.50
     - 0.20
     - 4.34
     - 0.46
   * - 6
     - 7.77
     - 0.36
     - 7.55
     - 0.32
     - 9.55
     - 0.20
     - 5.90
     - 0.55
   * - 7
     - 9.09
     - 0.38
     - 8.61
     - 0.31
     - 10.57
     - 0.20
     - 7.47
     - 0.60
   * - 8
     - 10.41
     - 0.38
     - 9.65
     - 0.29
     - 11.57
     - 0.18
     - 9.06
     - 0.64
   * - 9
     - 11.72
     - 0.36
     - 10.66
     - 0.25
     - 12.56
     - 0.16
     - 10.61
     - 0.62
   * - 10
     - 13.03
     - 0.32
     - 11.67
     - 0.20
     - 13.54
     - 0.12
     - 12.15
     - 0.58
   * - 11
     - 14.32
     - 0.25
     - 12.68
     - 0.14
     - 14.52
     - 0.09
     - 13.59
     - 0.48
   * - 12
     - 15.59
     - 0.16
     - 13.71
     - 0.06
     - 15.52
     - 0.03
     - 14.92
     - 0.35
   * - 13
     - 16.81
     - 0.07
     - 14.78
     - -0.02
     - 16.57
     - -0.02
     - 16.07
     - 0.19
   * - 14
     - 18.00
     - -0.01
     - 15.99
     - -0.08
     - 17.73
     - -0.05
     - 17.01
     - 0.06
   * - 15
     - 19.28
     - 0.00
     - 18.00
     - 0.00
     - 19.68
     - 0.00
     - 17.73
     - 0.00

The range in conversion is 19.21, 17.46, 16.81 and 20.54 dB at tt, ss_cold, ss_hot and ff_cold,
against 19.30, 17.65, 16.92 and 20.63 dB from gain_steps. Every step in conversion rises. The smallest
is 1.19 dB (code 13 to 14) at tt, 1.01 dB (code 10 to 11) at ss_cold, 0.98 dB (code 9 to 10) at ss_hot
and 0.73 dB (code 14 to 15) at ff_cold. The middle codes lose less gain in conversion than gain_steps
predicts, by at most 0.38 dB at tt, 0.32 dB at ss_cold, 0.20 dB at ss_hot and 0.64 dB at ff_cold,
where codes 6 to 10 differ by more than 0.5 dB.

An earlier run of the target on 2026-12-23 printed every figure, but ended with status 1 and reported
57 of the 64 rx_tran runs as failed. ``benches/conversion.toml`` ran the receiver under the bench name rx_tran, so signoff
sim judged the rows of rx_tran on each run. cg_code15 missed at every code whose gain is under 15 dB,
and power at every ff_cold code (27.95 mW at code 15), where the specification does not set it. The
configuration now names its benches conversion_gain and small_signal_steps, which no row judges. A
second run of the target (2026-12-23, merged extraction view) gave the same ranges and steps and ended
with status 0.

The first run on the third noise attempt lost codes 2 to 8 at ss_hot, which found no extracted view.
``make plots``, started beside it, rebuilt the layout through the phony target ``layout`` and so
removed and rewrote build/pex/rf_core.spice under the running simulations. ``layout-png`` now depends
on the view's file target, which rebuilds only when the layout sources change. The rerun above gave
every figure and ended with status 0.

The difference comes from the quad rather than the triode. gain_steps holds one switch of each pair
fully on, while in conversion each pair passes through its balanced state twice a period, where the two
switches share the tail, the quad's input conductance is higher and the triode takes a smaller share of
the Gm current. The two scratch runs below were made at tt on the design before the divider revision,
and their figures are of that design. A copy of gain_steps with the quad balanced (LO offset zero, not
committed) read a range of 17.94 dB against 20.09 dB hard-switched, and a copy of the conversion bench
that also records the quad sources (not committed) showed the split. The RF voltage across the quad
sources fell from code 15 to code 8 by 9.95 dB in conversion against 9.87 dB in gain_steps, while the IF
per volt at the quad sources rose 0.58 dB. At code 0 the voltage fell 0.33 dB more than in gain_steps
and the IF per volt rose 0.51 dB, so the two terms partly cancel there and the difference is largest at
the middle codes. The common-mode ripple at twice the LO on the quad sources read 53 mV at codes 0, 8
and 15 alike.

Model
-----

Current division against the static quad
   The model's first cut took the transconductor's gain into the quad from AC runs with the quad
   hard-switched, and read 0.49 to 0.51 dB above the whole receiver at codes 0 and 15 alike (model
   bench at tt, extracted core). The receiver's own waveforms, read stage by stage in the same run,
   put the difference in the current that reaches the quad: 6.48 mS in conversion against 6.74 mS
   from AC at code 15, and 0.59 against 0.64 mS at code 0. The switching quad presents 235 ohm
   differential on average, against 197 - 76j ohm with one switch of each pair fully on, so more of
   the current stays in the shunt and the transconductor. The model now takes the transconductor's
   output impedance at each code from an AC test current, and divides its short-circuit current
   against the quad's input impedance from the quad's own two-tone transient. The current into the
   quad then agrees within 0.01 dB at code 15 and 0.13 dB at code 0, and the error fell to 0.32 dB at
   tt (0.21 to 0.43 dB over the four corners). What remains is the quad's conversion
   transimpedance, which reads 319 ohm at code 15 and 334 ohm at code 0 in the receiver against
   325 ohm in the quad's own run. Its cause is not isolated. The ripple at twice the LO on the triode
   at code 0 raises the code-0 gain by about this much in a toy quad (design review, row 49).

Circuit fault for the model
   The first circuit fault aimed at the model lengthened the LNTA's second-stage feedback resistors
   from 3.13 to 31.3 um (about 5 kohm against 500 ohm). The model bench read an IIP3 of -14.68 dBm at
   tt under it, inside the -15 dBm limit, and a noise figure of 6.22 dB, so iip3 would not have caught
   it at tt (the other corners were not run with it). The planted fault is now a quad reference source
   drawn at a quarter of its width in the bias block, which reads -16.69 dBm at tt (model bench on a
   patched copy).

Commutation above 2/pi
   Under the planted fault quad_reference_width the quad's tails carry a quarter of their current,
   and at ff_cold the model bench read a commutation factor of 0.6488, above 2/pi, because the static
   transimpedance it is taken against reads low with so little current. The noise weighting had no
   transition time to give it and the bench stopped, so the fault's iip3 went unjudged there (CI run
   of 2026-12-23). The weighting now takes such a quad as hard-switched and the bench says so.

Quad two-tone window
   With 30 ns of settling the quad's lower IM3 product read 2.4 times the upper one, and the quad's
   intercept 3.2 dB low, because the IF was still settling after the LO started and its tail fell in
   the 8.25 MHz bin. With 100 ns both products agree within 10 %. The RF chain, with a static LO,
   reads the same with either (-12.105 and -12.108 dBm), so only the quad's run settles for 100 ns.
   A step of 20 ps moves the quad's intercept by 0.13 dB and the chain's by 0.02 dB against 10 ps,
   and cuts each run by about a third, so both run at 20 ps.

Noise on the drawn core
   With the extracted core as first drawn, before the attempts below, the model read a DSB noise figure
   of 9.61 dB at ss_hot and 9.38 dB at ss_cold, over the 8 dB limit, against 8.07 dB at ss_hot on the
   schematic. At ss_hot extraction took 1.42 dB out of the port-to-LNTA gain (21.47 against 22.89 dB),
   0.4 dB out of the transconductor and lowered the commutation factor from 0.589 to 0.542. With less
   gain ahead of it, the quad's share grows: its switches, tails and loads give 3.9 of the noise
   factor's excess of 8.1 at ss_hot, against 1.5 of 4.4 at tt. The heaviest wiring loads of the drawn
   core are the stage 1 outputs (82 fF a side) and the LNTA inputs (46 fF). The first two attempts below
   moved the figure, and the third, with the current division of the noise estimate, meets the row.

Drawn core ahead of the quad, first attempt
   An AC run at 2.41 GHz at ss_hot and code 15, with the LO held at its static levels, on the receiver
   netlist of the s11 bench, compared the schematic core with the extracted core node by node. From the
   port to the quad sources the extracted core lost 2.75 dB: 0.90 dB across stage 1, 0.72 dB across
   stage 2, 0.29 dB in the divider, 0.84 dB across the transconductor and 0.20 dB into the quad, while
   the LNTA input rose 0.20 dB. The LO at the quad gates was 0.40 dB lower. With every extracted
   capacitor removed, the chain came within 0.45 dB of the schematic and the LO within 0.01 dB, and
   most of the rest was found in the junctions of the quad's dummies. The same run with single groups
   of capacitors removed gave the costs below.

   .. list-table:: Cost of extracted capacitance, AC at 2.41 GHz, ss_hot, code 15
      :header-rows: 1

      * - Load (a side)
        - Cost
      * - Stage 1 input to output, 14.3 fF
        - 0.61 dB of port-to-LNTA gain
      * - Stage 1 output to stage 2 output, 7.7 fF
        - 0.20 dB of port-to-LNTA gain
      * - Stage 1 output to vss, hdr1, hdr2 and vdd, 60 fF
        - 0.08 dB of port-to-LNTA gain
      * - Dummy junction booked on each quad source, 36.18 um2 and 260.56 um
        - 0.34 dB at the quad sources
      * - LO at the quad gates, 13 fF (changed core)
        - 0.38 dB of LO amplitude

   About 12 fF of the stage 1 input-to-output coupling lies inside the devices, between the gate
   fingers and the drain contacts, and a lone generated device of the same size extracts the same. The
   transconductor's gate and output couple to its header node (18.5 and 17.7 fF) and to each other (9.9
   fF) in the same way. Junction areas and perimeters agree with the schematic's within 7 % on every
   signal net but the quad sources. There each dummy, whose drain and source were both the source net,
   carried the whole diffusion of that net a second time, because Magic books a net's total area on a
   terminal whose own area it cannot assign.

   Three changes were made. The dummies are tied to vss, and the schematic now holds them as one 10 um
   device of two fingers, drawn as one finger at each end of the quad row. The LNTA inputs run in the
   lower channel of their row, away from the stage 1 output track. Every strap is 0.5 um high instead
   of 1 um. The wiring capacitance fell from 2245 to 2177 fF, and the AC run read 14.23 dB from the
   port to the quad sources against 13.62 dB before (16.37 dB on the schematic). Wider track spacing
   (0.8 um) gained a further 0.04 dB and was not kept. Straps set back from the gate rows lost their
   contacts, because the generator puts metal 1 only at the strap. One-sided gate contacts and lower
   contact coverage would cut the coupling inside the devices, but they add gate and diffusion
   resistance that a capacitance-only extraction does not see, so they were not used.

   .. list-table:: Model bench at ss_hot, extracted core as first drawn (before) and as committed (after), runs of 2026-12-23
      :header-rows: 1

      * - Figure
        - Before
        - After
      * - nf_dsb (dB)
        - 9.61
        - 9.25
      * - RF-chain noise figure (dB)
        - 7.22
        - 7.17
      * - a_rf (dB)
        - 21.47
        - 21.63
      * - divider (dB)
        - -9.91
        - -9.91
      * - Current into the quad, code 15 (mS)
        - 5.18
        - 5.19
      * - Commutation factor
        - 0.542
        - 0.572
      * - Conversion transimpedance (ohm)
        - 356
        - 376
      * - iip3 (dBm)
        - -11.45
        - -11.63

   At ss_cold the model bench read nf_dsb 9.08 dB against 9.38 dB before, with a commutation factor of
   0.597 and iip3 -13.85 dBm. The receiver's rx_tran bench read a code 15 gain of 17.35 dB at ss_hot
   (16.73 dB before) and the s11 bench -12.84 dB at ff_cold (-12.72 dB before). The rf_core
   configuration passes with the changes, with s11_core at -16.28, -18.23, -14.78 and -14.87 dB at tt,
   ss_cold, ss_hot and ff_cold. The noise figure is still over the 8 dB limit at ss_hot and ss_cold, so
   the row stays in ``signoff/pending``. What remains is mostly the coupling inside the generated
   devices, which no routing change reaches, and the schematic core itself reads 8.07 dB at ss_hot.

Transconductor current against the quad's noise, second attempt
   This attempt was made on the drawn core as it stood before the first attempt, and its figures are
   against that core. The transconductor header was raised from 100 to 170 times its reference (1002 to 1704 um, 2.1 to
   3.6 mA at tt) and its NMOS widened with the current from 38 to 66.5 um a side. The PMOS stays at
   264 um, because its gate carries most of the input capacitance that sets the Cc1 divider. The quad
   loads were shortened from 9.5 to 7.3 um, about 1.9 dB less resistance, to hold the conversion gain.
   The quad's switches and tails are then referred to the port through more signal current, while the
   loads' own share grows only as their resistance falls.

   The change was chosen on the model's AC and noise deck alone at ss_hot, run on copies of the
   extracted netlist with fingers added (wiring capacitance unchanged, not committed), each for about
   1.5 mW more at tt. LNTA stage 1 at 1.22 times its current read 9.51 dB, because its larger input
   capacitance took 0.6 dB out of the port-to-LNTA gain. The whole transconductor at 1.4 times read
   9.41 dB, because the wider PMOS took 1.1 dB out of the divider. The header and NMOS alone at 1.4
   times read 9.11 dB. Quad tails at l = 4 um and the same width cost no power and read 9.54 dB, since
   their own share fell from 1.45 to 0.98 while the switches and the RF chain gave more.

   The table compares the model and receiver benches with the extracted core before and after the
   change, all run on 2026-12-23. The noise factor's parts come from the same model runs' noise files. nf_dsb
   still misses by 0.62 dB at ss_hot and 0.42 dB at ss_cold, so the row stays in
   ``signoff/pending``. The RF chain is now the larger part of the excess (4.0 of 6.3 at ss_hot), and
   its largest terms are LNTA stage 1 and the transconductor's own NMOS. The header now has 0.19 V
   across it at ss_cold and 0.15 V at ss_rc_low, against 0.23 and 0.18 V before (operating point of
   the model's AC deck, not committed), which adds to the header_ratio item.

   .. list-table:: Transconductor current, before and after (extracted core)
      :header-rows: 1

      * - Figure
        - Run and corner
        - Before
        - After
      * - nf_dsb (dB)
        - model, ss_hot
        - 9.61
        - 8.62
      * - nf_dsb (dB)
        - model, ss_cold
        - 9.38
        - 8.42
      * - nf_rf_chain (dB)
        - model, ss_hot
        - 7.22
        - 6.99
      * - Noise factor parts, RF chain, quad switches and loads, tails
        - model, ss_hot
        - 4.27, 2.42, 1.45
        - 4.00, 1.45, 0.83
      * - a_rf, divider (dB)
        - model, ss_hot
        - 21.47, -9.91
        - 21.30, -10.59
      * - Current into the quad in conversion at code 15 (mS)
        - model, ss_hot
        - 5.18
        - 7.56
      * - Conversion transimpedance (ohm), commutation factor
        - model, ss_hot
        - 356, 0.542
        - 293, 0.552
      * - iip3 (dBm)
        - model, ss_hot and ss_cold
        - -11.45, -13.73
        - -11.69, -13.83
      * - cg_code15 (dB)
        - rx_tran, tt, ss_cold and ff_cold
        - 18.97, 16.42, 19.36
        - 19.55, 17.13, 19.75
      * - power (mW)
        - rx_tran, tt
        - 21.06
        - 23.51
      * - s11 (dB)
        - s11, tt, ss_cold, ss_hot and ff_cold
        - -14.48, -15.75, -13.72, -12.72
        - -14.57, -15.76, -13.72, -12.77
      * - psrr, worst of 10 samples (dB)
        - psrr, tt, ss_cold, ss_hot and ff_cold
        - 58.31, 53.16, 56.31, 60.29
        - 58.54, 55.16, 56.56, 60.47
      * - cg_code15 (dB)
        - rx_tran (crossings), ss_rc_low and ff_rc_high
        - 15.39, 21.16
        - 15.79, 21.67
      * - gain_range, gain_step_min (dB)
        - gain_steps, tt
        - 20.21, 1.21
        - 19.57, 1.20
      * - gain_range, gain_step_min (dB)
        - gain_steps, ss_cold
        - 18.50, 1.10
        - 18.07, 1.08
      * - gain_range, gain_step_min (dB)
        - gain_steps, ss_hot
        - 18.74, 1.13
        - 18.25, 1.11
      * - gain_range, gain_step_min (dB)
        - gain_steps, ff_cold
        - 21.26, 0.82
        - 20.49, 0.75
      * - stability, worst phase margin (deg)
        - stability, tt, ss_cold, ss_hot and ff_cold
        - 68.38, 57.28, 63.08, 74.23
        - 77.39, 65.76, 71.81, 82.58

   The change is not in the committed design. It was measured on its own branch alongside the first
   attempt and has not been combined with it or run through every bench and crossing, and it leaves
   0.33 dB to the 22 dB ceiling at ff_rc_high and 23.5 mW of the 25 mW at tt. The third attempt
   below combines it with the first.

Quad noise weighted by its gate waveform
   The model bench took the noise of the quad's switches, loads and LO buffer as a mix of the
   hard-switched and balanced states, weighted by a transition fraction that the commutation factor
   gives as a trapezoid. That fraction reads 39 to 50 % of the LO period, far more than the switches
   spend near balance (Design review, row 47). The bench now freezes the quad along its own gate
   waveform. The quad's two-tone transient records lob_p and lob_n, and their values at 32 equally
   spaced phases of the LO period are averaged over the 582 periods of its window. The AC deck sweeps
   the LO buffer's static transfer with the LO emf moved equally either side of its common mode
   (up to 0.9 V in 25 mV steps), and the emf that gives each phase's gate difference is interpolated
   from the sweep. One more ngspice run sets each phase in turn with ``alter`` and takes the signed
   static transimpedance and ``.noise`` at 10 MHz. The quad's part of the noise factor is the mean of
   the 32 output noises, referred through the transient's conversion transimpedance as before. The
   tails' white noise is still converted like the signal from the hard-switched state, and their
   flicker is commutated away from the IF.

   In the runs of the table below the frozen gates reach the transient's differential voltage within
   1.4 mV at every corner. Their common mode stays at the static value, while the transient's carries
   a ripple at twice the LO, so the two differ by 27 to 48 mV. The frozen states convert by 352 ohm
   at tt against 335 ohm in the transient, and the bench prints both. Scratch copies of the phase
   deck (tt, schematic, 2026-12-23, not committed) gave two more checks. Both gates shifted 33 mV either
   way by a current into each moved the quad's mean noise by 0.25 %. Sixteen phases read it 3 % below
   or 4 % above 64 phases, depending on where the crossings fall between them, and 32 phases came
   within 0.3 %.

   .. list-table:: nf_dsb with each weighting, model bench, merged extraction view, runs of 2026-12-23
      :header-rows: 1

      * - Corner
        - Transition fraction of the trapezoid
        - Switches' noise over the gate waveform, against the balanced state
        - nf_dsb, trapezoid (dB)
        - nf_dsb, gate waveform (dB)
      * - tt
        - 0.44
        - 0.16
        - 7.14
        - 6.93
      * - ss_cold
        - 0.39
        - 0.14
        - 9.08
        - 8.78
      * - ss_hot
        - 0.50
        - 0.17
        - 9.25
        - 8.79
      * - ff_cold
        - 0.44
        - 0.16
        - 6.29
        - 6.14

   The trapezoid column is the bench as it stood before the change, run on the same view. The
   switches' ratio is taken from the noise files of both runs. nf_dsb falls by 0.15 to 0.46 dB and
   still misses 8 dB at ss_cold and ss_hot, so it stays in ``signoff/pending``. On the schematic it
   reads 7.78 dB at ss_hot (model bench, ss_hot, schematic, 2026-12-23). A quad that converts above
   2/pi needs no special case in the model bench any more. The noise block bench records no gate
   waveform and keeps the trapezoid. Noise folded from 3LO +- IF is still left out.

Current division in the noise estimate
   The model bench measures the source's noise at the quad input with one switch of each pair on,
   where the static division d of the transconductor's short-circuit current enters the quad. In
   conversion only eta of it does, and the quad's switches, loads and LO buffer were held against the
   larger static figure. Their term now carries (abs(d) / eta) squared. A tail's white noise is a
   current at the quad sources beside the transconductor's own, so in conversion it divides by eta
   like the source, and eta cancels. Its static IF noise over H is its whole current, so its term now
   carries abs(d) squared (Design review, row 57). At code 15 abs(d) reads 0.729, 0.749, 0.713 and
   0.736 at tt, ss_cold, ss_hot and ff_cold, and eta 0.702, 0.718, 0.685 and 0.712.

   On the core as it stood before the third attempt below, nf_dsb read 6.68, 8.40, 8.43 and 5.91 dB
   against 6.93, 8.78, 8.79 and 6.14 dB before (model bench, extracted core, merged view, runs of
   2026-12-23). The tails' part at ss_hot fell from 1.39 to 0.71 and the quad's rose from 0.97 to
   1.05, while iip3 and cg_error did not move. The noise block bench measures neither division, so it
   applies none and its note says so.

   The bench runs ``MODEL_JOBS`` ngspice processes at once (one when unset, and half the machine's
   cores from the Makefile, four here), because signoff counts each corner's run as a single job. A
   clean-clone CI run at two processes took 12 min 15 s with the extraction check running beside it,
   so the Makefile gives the bench half the cores. One corner took 104 to 111 s at two
   processes and 163 s at one (tt).

Transconductor current on the committed core, third attempt
   The second attempt was repeated on the core as drawn after the first. The transconductor header is
   1704/0.5 in 284 fingers, 170 times its reference (3.35 mA at tt in ``mix_static``), and its NMOS is
   66.5 um a side in 14 fingers. The PMOS stays at 264 um, because its gate sets the Cc1 divider. The
   quad loads were first shortened to 7.3 um as before, which put the code 15 gain at ff_rc_high at
   22.02 dB, over the 22 dB ceiling. At 7.0 um it read 21.76 dB and at 6.9 um 21.67 dB (rx_tran,
   ff_rc_high, extracted core, 2026-12-23), so the loads are 6.9 um, about 460 ohm a leg at tt. The
   longer header row raises the wiring capacitance from 2177 to 2430 fF and the core area from 22231
   to 28805 um2, and rf_core still passes DRC, LVS and its layout fault.

   The switches, loads and tails are now referred to the port through about 1.5 times the signal
   current. With the current division of the note above, nf_dsb reads 6.27, 7.72, 7.79 and 5.58 dB at
   tt, ss_cold, ss_hot and ff_cold, so the row is met at every corner, with 0.21 dB to spare at
   ss_hot. Without that division the same core reads 6.46, 8.01, 8.07 and 5.76 dB. The RF chain is
   now the larger part of the excess, and its largest terms are LNTA stage 1 and the transconductor's
   NMOS. Power at tt is 23.51 mW of the 25 mW. Under the fault quad_reference_width the model's iip3
   reads -16.31 to -19.84 dBm at the four corners, so the fault is still caught.

   .. list-table:: Third attempt, before (core as committed) and after, extracted core (merged view), runs of 2026-12-23
      :header-rows: 1

      * - Figure
        - Bench, corners
        - Before
        - After
      * - nf_dsb, current division applied (dB)
        - model, tt, ss_cold, ss_hot, ff_cold
        - 6.68, 8.40, 8.43, 5.91
        - 6.27, 7.72, 7.79, 5.58
      * - nf_dsb, no current division (dB)
        - model, tt, ss_cold, ss_hot, ff_cold
        - 6.93, 8.78, 8.79, 6.14
        - 6.46, 8.01, 8.07, 5.76
      * - nf_rf_chain (dB)
        - model, tt, ss_cold, ss_hot, ff_cold
        - 5.88, 7.04, 7.17, 5.24
        - 5.75, 6.81, 6.94, 5.13
      * - iip3 (dBm)
        - model, tt, ss_cold, ss_hot, ff_cold
        - -13.08, -13.85, -11.63, -12.86
        - -13.46, -13.97, -11.90, -13.36
      * - cg_error (dB)
        - model, tt, ss_cold, ss_hot, ff_cold
        - 0.35, 0.51, 0.26, 0.33
        - 0.40, 0.53, 0.31, 0.39
      * - Current division at code 15, static and in conversion
        - model, ss_hot
        - 0.713, 0.685
        - 0.667, 0.644
      * - a_rf, divider (dB)
        - model, ss_hot
        - 21.63, -9.91
        - 21.46, -10.60
      * - Conversion transimpedance (ohm), commutation factor
        - model, ss_hot
        - 376, 0.572
        - 296, 0.583
      * - cg_code15 (dB)
        - rx_tran, tt, ss_cold, ss_hot, ff_cold
        - 19.41, 16.95, 17.35, 19.68
        - 19.60, 17.28, 17.67, 19.69
      * - cg_code15 (dB)
        - rx_tran, ff_hot_low, ss_rc_low, ff_rc_high
        - 16.23, 15.84, 21.54
        - 16.43, 15.85, 21.67
      * - power (mW)
        - rx_tran, tt
        - 21.06
        - 23.51
      * - gain_range, gain_step_min (dB)
        - gain_steps, tt, ss_cold, ss_hot, ff_cold
        - 20.41, 1.21; 18.78, 1.10; 19.08, 1.13; 21.36, 0.83
        - 19.74, 1.20; 18.33, 1.08; 18.55, 1.11; 20.57, 0.76
      * - gain_range, gain_step_min (dB)
        - gain_steps, ff_hot_low, ss_rc_low, ff_rc_high
        - 19.92, 1.14; 19.07, 1.04; 21.22, 0.72
        - 19.11, 1.05; 18.67, 1.03; 20.47, 0.66
      * - s11 (dB)
        - s11, tt, ss_cold, ss_hot, ff_cold
        - -14.59, -15.74, -13.71, -12.84
        - -14.69, -15.75, -13.72, -12.89
      * - s11 (dB)
        - s11, ff_hot_low, ss_rc_low, ff_rc_high
        - -12.69, -16.90, -13.57
        - -12.73, -17.04, -13.66
      * - s11_core (dB)
        - core_s11, tt, ss_cold, ss_hot, ff_cold
        - -16.28, -18.23, -14.78, -14.87
        - -16.39, -18.30, -14.78, -14.96
      * - psrr, worst of 10 samples (dB)
        - psrr, tt, ss_cold, ss_hot, ff_cold
        - 57.56, 53.33, 55.46, 58.71
        - 61.29, 58.02, 59.80, 62.62
      * - if_offset, sigma of 10 samples (mV)
        - offset, tt
        - 4.30
        - 2.55
      * - stability, worst phase margin (deg)
        - stability, tt, ss_cold, ss_hot, ff_cold
        - 68.19, 57.06, 62.88, 74.06
        - 77.22, 65.51, 71.61, 82.45
      * - startup (us)
        - startup, tt, ss_cold, ss_hot, ff_cold
        - 0, 0.13, 0.04, 0
        - 0, 0.13, 0.04, 0

   The before column of the current-division rows is the core as committed before this attempt, and
   the other before figures come from the same benches run on a copy of that core. Power rises to
   31.35 mW at ff_cold and 28.66 mW at ff_hot_low, where the specification does not hold it.

IIP3 with phases
   The cascade now adds each stage's IM3 as a complex product. A product's phase is taken against its
   own block's output tones (2 phi1 - phi2 for the lower product), so the port's and the LO's phases
   cancel and the RF chain's run and the quad's run, each on its own time base, compare at the IF.
   The in-phase sum stays printed as ``iip3_inphase_dbm`` and the phased one as ``iip3_phased_dbm``.
   On the core before the passives were drawn, the phased sum read -13.41 dBm at tt and -15.32 dBm at
   ff_rc_high against -13.46 and -15.38 dBm in phase, while the whole receiver's two-tone read -12.34
   and -13.78 dBm (model bench and ``two_tone`` at -35 dBm a tone, 2026-12-23). The two products lie
   within about 12 degrees of each other (-163 and -153 degrees at tt, -162 and -174 at ff_rc_high),
   so the phases buy only 0.05 dB, and both sums stay 1.1 to 1.5 dB under the receiver. The gap is in
   the size of the terms. A scratch receiver run at ff_rc_high that read the quad's input current
   beside the IF gave the RF chain's intercept at the quad as -14.08 dBm with the LO running against
   -14.06 dBm hard-switched, while what the quad adds on top of it inside the receiver is about
   0.047 mV near 0 degrees, which partly cancels the chain's product, against 0.09 mV near -174
   degrees from the quad driven alone by test currents. The quad's own two-tone therefore does not show
   how it behaves behind the transconductor, whose even-order products the test currents do not
   carry; that cause is not proven. The phased sum misses the 0.5 dB agreement, so the row keeps the
   in-phase sum (``IIP3_PHASED`` in the bench), which stays a bound below the receiver. The record on
   the committed design is under Two-tone and test-sweep records.

Two-tone and test-sweep records
-------------------------------

``make two-tone-record`` runs the block bench ``two_tone`` on the whole receiver with the extracted
core (the DAC, LO buffer, header loops and bias as schematics) at code 15, at the four corners and the
five crossings. The tones are at 2413.125 and 2417.25 MHz against an LO at 2400.75 MHz, at -35 and
-45 dBm a tone, and are read in one 242.42 ns window after 100 ns of settling. IIP3 is the worse of the
two products, each taken against the tone beside it. The slope is the rise of each product, and of each
tone, in dB for every dB of input between the two levels. The model bench runs beside each condition
and gives its in-phase and phased IIP3. The last run was made on the present design with the bias
tilt (commit 9d86414) on 2026-12-24, three runs at a time, and took 33 minutes.

.. list-table:: Two-tone record at code 15, extracted core (make two-tone-record, 2026-12-24)
   :header-rows: 1

   * - Condition
     - IIP3 at -35 dBm (dBm)
     - IIP3 at -45 dBm (dBm)
     - IM3 slope, lower and upper (dB/dB)
     - Model in phase, phased (dBm)
     - Phased minus receiver (dB)
   * - tt
     - -11.95
     - -12.07
     - 2.97, 2.96
     - -13.10, -13.06
     - -1.11
   * - ss_cold
     - -12.96
     - -13.25
     - 2.93, 2.92
     - -14.06, -14.02
     - -1.07
   * - ss_hot
     - -11.25
     - -11.52
     - 2.99, 2.93
     - -12.49, -12.43
     - -1.18
   * - ff_cold
     - -11.50
     - -11.59
     - 2.97, 2.96
     - -12.50, -12.45
     - -0.95
   * - ff_hot_low
     - -9.90
     - -9.60
     - 3.08, 3.04
     - -10.82, -10.67
     - -0.78
   * - ff_hot_high
     - -10.03
     - -9.33
     - 3.13, 3.10
     - -10.99, -10.87
     - -0.84
   * - ff_hot_low_rc_high
     - -10.89
     - -10.58
     - 3.08, 3.02
     - -12.15, -12.05
     - -1.16
   * - ss_rc_low
     - -11.33
     - -11.52
     - 2.95, 2.95
     - -12.44, -12.37
     - -1.04
   * - ff_rc_high
     - -12.88
     - -13.00
     - 2.96, 2.95
     - -14.04, -14.00
     - -1.12

Every run gave its figures. Every product rises between 2.92 and 3.13 dB per dB and every tone 0.99
dB per dB, so both levels sit in the third-order region. The lowest intercept is -13.25 dBm at
ss_cold, -45 dBm a tone. The phased model reads 0.78 to 1.18 dB below the receiver, outside the
0.5 dB that it must meet at every condition, so the iip3 row keeps the in-phase sum, which reads 0.04
to 0.15 dB lower still (Design notes, IIP3 with phases). These figures gate nothing, because the iip3
row is judged on the model.

``make test-sweep`` runs the bench ``test_sweep`` at each of the four corners with the extracted core
(the DAC and gain shunt as schematics). The sequencer RTL (DWELL 128, SETTLE 64) runs in Icarus through ``d_cosim`` on a
50 MHz clock and drives gain3..gain0 through a kit inverter pair each. The RF port is terminated and
the LO idle. The gate (vgate) at each strobe rise is compared with its value at the end of the same
code's dwell. The difference is taken to dB with the gain of each code from ``gain_steps`` at the same corner,
linear in gate voltage between the final gates of adjacent codes, and must stay within 0.1 dB. The
clocks to each strobe are counted from the code change at the gain pins to the strobe rise. The last
run, on the present design with the bias tilt (commit 22dbd8a) on 2026-12-24, read as below at the
four corners. The code-by-code table
under it is from the run of 2026-12-23 at ss_hot, before the passives were drawn.

=======  =====================  =========================  =======================
Corner   Worst gain error (dB)  Filter time constant (ns)  Fewest clocks to strobe
=======  =====================  =========================  =======================
tt       -0.0015 (code 8)       72.8                       63.99
ss_cold  -0.0014 (code 8)       93.4                       63.99
ss_hot   -0.0016 (code 8)       89.8                       63.99
ff_cold  -0.0019 (code 8)       52.5                       63.99
=======  =====================  =========================  =======================


====  ================  ===================  ===============  ====================  ===============
Code  Clocks to strobe  Gate at strobe (mV)  Difference (mV)  gain_steps gain (dB)  Gain error (dB)
====  ================  ===================  ===============  ====================  ===============
0     64.43             1404.34              -0.017           -9.54                 -0.0005
1     64.00             1368.82              -0.015           -8.42                 -0.0005
2     64.00             1338.15              -0.009           -7.30                 -0.0004
3     63.99             1311.22              -0.004           -6.18                 -0.0002
4     64.00             1287.17              -0.008           -5.07                 -0.0004
5     63.99             1265.29              -0.003           -3.95                 -0.0002
6     63.99             1245.04              -0.006           -2.83                 -0.0004
7     63.99             1225.94              -0.007           -1.71                 -0.0004
8     64.00             1207.52              -0.013           -0.57                 -0.0008
9     63.99             1189.36              -0.003           0.58                  -0.0002
10    64.00             1170.89              -0.005           1.76                  -0.0003
11    63.99             1151.42              -0.002           2.97                  -0.0001
12    64.00             1129.76              -0.002           4.23                  -0.0001
13    63.99             1103.42              -0.001           5.56                  -0.0000
14    64.00             1064.95              0.001            7.01                  0.0000
15    64.00             0.00                 0.001            9.01                  0.0000
====  ================  ===================  ===============  ====================  ===============

Every code settles within 0.1 dB at its strobe. The worst is code 8 at -0.0008 dB, where all four
bits change. The filter time constant, from the 10 to 90 % time of the largest step (code 0, 1404.5 mV
from vss), is 94.8 ns against the 180 ns that SETTLE allows.

The strobe of code 0 first rose at the 64th clock edge after test_en, which gave 63.44 clocks in an
earlier run of ``make test-sweep`` at ss_hot, because test_en rises between edges. The first edge
after the sequencer's clear now only starts the sweep, so code 0's strobe rises at the 65th edge,
between SETTLE and SETTLE + 1 periods after test_en, and code 0 is held for DWELL clocks plus that
part of a period. Every later code changes on an edge and has exactly SETTLE clocks at the logic. At
the gain pins these codes read 63.99 to 64.00 clocks, because the inverter pair delays the gain bits
slightly more than the strobe, which the bench takes straight from its bridge. The sequencer bench
(``signoff sim signoff/squall_rx.toml sequencer``) checks that no strobe rises fewer than SETTLE
periods after test_en or after a code change, with test_en rising at seven phases of the clock, and
reads 64.10 to 64.90 periods from test_en to the first strobe.

Whole signal path drawn
-----------------------

rf_core holds the whole signal path from rf_p and rf_n to if_p and if_n: the input MIMs, both
feedback resistors of each LNTA side, Cc1 and the MIM across the Gm gates, the Gm self-bias
resistors, Cc2, the gain shunt with its sense resistors, and the quad with its loads. Only the balun
stays outside, as a bench part. The sizes are those of the block schematics, which the core's own
schematic instantiates, so the block benches and the core share one set of values. Two changes came
with the drawing:

* Magic's MIM generator stops at 30 um a side, so each input cap is two units of 26.65 by 30 um and
  each Cc2 three units of 22.2 by 30 um. The extra perimeter adds 0.4 % and 0.6 % of capacitance.
* The resistors are the kit's fixed-width models (res_high_po_5p73, _2p85, _1p41, _0p69) in the
  schematics too, because that is what Magic extracts and what the extracted view simulates.

The quad's sources are two port pairs of the core, src_p and src_n on the Cc2 side and srcq_p and
srcq_n on the switches' side. squall_rx joins each pair, and the model bench splits them again to
place its ammeters.

Placement
   Every row is centred on the differential axis, with the p side on the left. From the top, the rows
   are the input MIMs, the stage 1 resistors, the stage 2 resistors, Cc1 with the cap across the gates,
   the self-bias resistors, the sense resistors, the two header rows, the LNTA and Gm inverters, the gain
   shunt, Cc2, the quad and the quad loads. Each resistor pair sits side by side between two dummies of
   its own size, whose ends are tied to their guard ring. The quad loads are placed p, n, n, p. Each
   MIM pair sits side by side in one row.

   A MIM's bottom plate is on its low-impedance side: the balun for the input caps, the LNTA output
   for Cc1 and the quad source for Cc2. No via may sit under a cap, so the bottom plate is reached
   through a metal 3 tab past its edge, and the top plate through a metal 4 strip to a pad past the
   bottom plate.

Routing
   The two feedback resistors of a stage sit in separate rows, so in1 and ln never share a channel
   and in1 and s1 meet only at their resistor. Each signal net crosses the core once: where the next
   track of a net down the core does not overlap, the track nearer the axis reaches out to the other,
   and one riser joins them there, clear of the centred MIMs and quad. Rails and header nets keep a
   riser every 30 um.

   The first routing carried each signal track across its whole net in every row, with a riser every
   30 um. It put 32 fF between in1_p and s1_p (11.4 fF with the transistors alone drawn) and 91 fF
   from in1_p to vss, and rx_tran read 16.88 dB at tt and 13.95 dB at ss_hot, with s11 at -10.79 and
   -10.17 dB (``signoff sim signoff/squall_rx.toml rx_tran s11 --corner tt,ss_hot`` on commit
   261aa5c). The routing above brought in1_p to s1_p back to 11.5 fF and in1_p to vss to 46 fF.

Checks
   ``signoff extract signoff/rf_core.toml rf_core`` matches the schematic, and both DRC decks read
   zero. Magic's netlist holds 1179 fingers, which the merged view keeps as 50 MOS instances beside
   22 resistors (10 of them dummies) and 13 MIM units. The layout fault body_leg_contacts is still
   caught by LVS.

   The comparison of ``make extraction-check`` (rx_tran, s11 and the model at tt and ss_hot, merged
   view against Magic's finger-by-finger netlist) read the same figure on both views to the last
   printed digit, with resistors and MIMs as Magic names them. Its two runs were started by hand with
   ``-j 2`` and ``MODEL_JOBS=1`` in place of the target's ``-j 4``, to hold two simulations at a time,
   and ``tools/extraction_check.py`` then compared their folders. The finger-by-finger run took
   75 minutes of wall time.

   Magic books a capacitance between the two plates of every MIM on top of the kit's device: 146 fF
   across the input caps of a side, 181 fF across Cc2, 30 fF across Cc1 and 8 fF across the cap
   between the gates, about 4.5 % of each cap and 8 % of Cc1. The view keeps it as extracted. Whether
   it counts the MIM dielectric a second time was not checked.

Cost of the drawn passives
   The figures below come from ``signoff sim signoff/squall_rx.toml rx_tran s11 model --corner
   tt,ss_hot -j 2`` with ``MODEL_JOBS=1``, run once on commit d94800f (transistors drawn, passives as
   schematic with estimated wire loads) and once on commit d546f2e (whole path drawn). No stage was
   re-centred between them. The model figures are at code 15.

   ==============================  ======  ======  ======  ======  ======  ======
   Figure                          tt                      ss_hot
   ------------------------------  ----------------------  ----------------------
   \                               Before  After   Change  Before  After   Change
   ==============================  ======  ======  ======  ======  ======  ======
   cg_code15, rx_tran (dB)         19.60   18.74   -0.86   17.66   16.64   -1.02
   s11 (dB)                        -14.69  -13.61  +1.07   -13.72  -12.79  +0.93
   nf_dsb, model (dB)              6.27    6.43    +0.17   7.79    8.07    +0.28
   iip3, model (dBm)               -13.46  -13.30  +0.16   -11.90  -11.73  +0.17
   a_rf, balun and LNTA (dB)       23.12   22.54   -0.58   21.45   20.84   -0.61
   Cc1 divider (dB)                -11.27  -11.15  +0.12   -10.60  -10.51  +0.09
   Gm transconductance (mS)        14.62   14.47   -0.15   11.75   11.62   -0.12
   Current share to the quad       0.649   0.624   -0.025  0.644   0.611   -0.033
   Static IF transimpedance (ohm)  439.5   439.5   0.0     507.4   507.3   -0.1
   ==============================  ======  ======  ======  ======  ======  ======

   The loss is in the LNTA (0.6 dB) and in the share of the Gm current that reaches the quad
   (0.3 to 0.5 dB), which the capacitance on gm and on the Cc2 bottom plates takes. The model still
   agrees with the transistors (0.37 dB at tt, 0.27 dB at ss_hot). nf_dsb at ss_hot reads 8.07 dB
   against the specification's 8 dB, so the drawn path misses that row until the gain is centred on
   it.

Centring on the drawn path
--------------------------

The noise figures of this section were read against a 50 ohm source at the circuit temperature, so at
85 C they lie 0.77 dB under the figure referred to 290 K and at -20 C about 0.44 dB over it (Noise
figure at 85 C). The drawn path was centred with ``make targets``, which runs rx_tran, s11 and the model bench on the
extracted core at the four corners and the three crossings and tables them against the centring
targets: a code 15 conversion gain of 16.5 to 20.5 dB, nf_dsb at most 7 dB, the model's IIP3 at least
-14 dBm, S11 at most -10 dB at every condition, and power at most 25 mW at tt. These targets are the
project's own and are not locked. Each table below is one ``make targets`` run on the commit named.

A star marks a missed target.

Attempt 0, commit 4ac96fd (make targets of 2026-12-23, 22:54): the drawn path with the header loops, before any change (stage 1 sink 18 um, stage 2 feedback 500 ohm, Cc1 13.5 um, quad loads 6.9 um). Power at tt 23.33 mW.

   ====================  ======  ========  ======  =======  ==========  =========  ==========
   Row                   tt      ss_cold   ss_hot  ff_cold  ff_hot_low  ss_rc_low  ff_rc_high
   ====================  ======  ========  ======  =======  ==========  =========  ==========
   cg_code15 (dB)        18.56   20.02     17.69   17.85    15.27 *     19.05      18.88
   nf_dsb (dB)           6.54    6.21      7.54 *  6.16     7.53 *      5.80       6.56
   iip3, in phase (dBm)  -13.28  -14.90 *  -12.12  -13.01   -10.30      -13.21     -14.57 *
   iip3, phased (dBm)    -13.23  -14.86 *  -12.07  -12.96   -10.22      -13.13     -14.52 *
   s11 (dB)              -13.65  -15.55    -13.06  -12.47   -12.02      -13.79     -12.95
   ====================  ======  ========  ======  =======  ==========  =========  ==========

Attempt 1, commit 41f2895 (make targets of 2026-12-23, 23:18): quad loads 7.7 um, stage 2 feedback 2.75 um (about 440 ohm), stage 1 sink 20 um (about 10 % more current). Power at tt 24.07 mW.

   ====================  ======  ========  ======  =======  ==========  =========  ==========
   Row                   tt      ss_cold   ss_hot  ff_cold  ff_hot_low  ss_rc_low  ff_rc_high
   ====================  ======  ========  ======  =======  ==========  =========  ==========
   cg_code15 (dB)        19.27   20.82 *   18.54   18.44    15.95 *     19.69      19.59
   nf_dsb (dB)           6.39    6.04      7.28 *  6.08     7.37 *      5.71       6.40
   iip3, in phase (dBm)  -13.30  -14.98 *  -12.33  -12.92   -10.35      -13.13     -14.62 *
   iip3, phased (dBm)    -13.26  -14.95 *  -12.27  -12.87   -10.25      -13.04     -14.57 *
   s11 (dB)              -13.13  -15.03    -13.17  -11.94   -11.66      -12.94     -12.61
   ====================  ======  ========  ======  =======  ==========  =========  ==========

Attempt 2, commit 74f4172 (make targets of 2026-12-23, 23:41): stage 2 feedback 2.3 um (about 380 ohm), quad loads 8.1 um. Power at tt 24.07 mW.

   ====================  ======  ========  ======  =======  ==========  =========  ==========
   Row                   tt      ss_cold   ss_hot  ff_cold  ff_hot_low  ss_rc_low  ff_rc_high
   ====================  ======  ========  ======  =======  ==========  =========  ==========
   cg_code15 (dB)        19.05   20.67 *   18.41   18.15    15.66 *     19.41      19.42
   nf_dsb (dB)           6.58    6.19      7.46 *  6.29     7.64 *      5.90       6.58
   iip3, in phase (dBm)  -13.03  -14.76 *  -12.16  -12.59   -10.05      -12.75     -14.36 *
   iip3, phased (dBm)    -12.98  -14.72 *  -12.09  -12.53   -9.96       -12.65     -14.32 *
   s11 (dB)              -12.62  -14.41    -12.85  -11.58   -11.30      -12.46     -12.25
   ====================  ======  ========  ======  =======  ==========  =========  ==========

Attempt 3, commit 04390c5 (make targets of 2026-12-24, 00:02): Cc1 12.5 um a side, quad loads 9 um. Power at tt 24.07 mW.

   ====================  ======  ========  ======  =======  ==========  =========  ==========
   Row                   tt      ss_cold   ss_hot  ff_cold  ff_hot_low  ss_rc_low  ff_rc_high
   ====================  ======  ========  ======  =======  ==========  =========  ==========
   cg_code15 (dB)        19.12   20.86 *   18.58   18.12    15.59 *     19.43      19.56
   nf_dsb (dB)           6.74    6.30      7.60 *  6.48     7.91 *      6.06       6.72
   iip3, in phase (dBm)  -12.79  -14.57 *  -12.03  -12.28   -9.82       -12.39     -14.18 *
   iip3, phased (dBm)    -12.75  -14.53 *  -11.96  -12.22   -9.74       -12.31     -14.14 *
   s11 (dB)              -12.36  -14.10    -12.69  -11.43   -11.14      -12.24     -12.06
   ====================  ======  ========  ======  =======  ==========  =========  ==========


Analysis
   With the loops holding every header at its ratio, the gain no longer falls at the slow corners,
   and the spread is set by temperature and the passives. At the same passives corner the gain falls
   by about 2.3 dB from ss_cold to ss_hot, and the loss is spread over every stage: the LNTA (0.8 dB),
   the Cc1 divider (0.4 dB), the transconductor (0.9 dB), the share of its current that reaches the
   quad (0.3 dB) and the commutation (0.35 dB), from the model bench's factors of attempt 0. The
   constant-gm reference rises by only about 27 % from ss_cold to ss_hot (review scratch operating
   points, Design review, row 68), which holds the bias device's gm but not that of the lvt stages near
   moderate inversion. The passives then add the rest: with
   capacitors low the Cc1 divider attenuates 1.3 dB more at the same process and temperature, because the transconductor's gate
   capacitance does not follow the MIM corner, and with resistors low the IF transimpedance is about
   2.6 dB lower while the transconductor's gm makes up only 1.7 dB of it. ff_hot_low, which is hot with
   both passives low, has the lowest gain and ss_cold the highest, 4.7 to 5.0 dB apart in every
   attempt, against the 4 dB of the target window.

   The same spread sets the other two targets. Where the gain is highest (ss_cold, ff_rc_high) the
   LNTA's own intercept is lowest (-12.4 dBm at ss_cold) and the in-phase IIP3 misses -14 dBm. Where it
   is lowest (ss_hot, ff_hot_low) the LNTA's noise dominates and nf_dsb misses 7 dB. Every lever tried
   trades one against the other at about 1 dB for 1 dB: stage 1 current (the lever that pays for the
   noise, at 0.74 mW for the 10 % of attempt 1), the stage 2 feedback resistor and the Cc1 divider for
   the intercept, and the quad loads for the gain level, which move the IIP3 little. Closing both
   targets together needs a bias whose current rises faster with temperature than the constant-gm
   core's, or a gain set less by the passives' corner, and neither was built.

Choice
   Attempt 2 was kept, and its stage bias has since been replaced by the temperature tilt of the next
   section. Its thinnest margin on a locked row is the in-phase IIP3 at
   ss_cold, -14.76 dBm against -15 dBm, then nf_dsb at ff_hot_low, 7.64 dB against 8 dB. Attempt 1
   left the IIP3 at ss_cold 0.02 dB over its limit, and attempt 3 bought 0.19 dB of it there for
   nf_dsb at ff_hot_low, which rose to 7.91 dB. Every target but S11 and power stays missed after the
   three attempts. Best figures, each from the attempt that gave it:

   ======================  ==========  ===========  ===========================
   Target                  Limit       Best         Attempt, condition
   ======================  ==========  ===========  ===========================
   cg_code15, lowest       16.5 dB     15.95 dB     1, ff_hot_low
   cg_code15, highest      20.5 dB     20.02 dB     0, ss_cold (met)
   nf_dsb, worst           7.0 dB      7.37 dB      1, ff_hot_low
   iip3 in phase, worst    -14.0 dBm   -14.57 dBm   3, ss_cold
   s11, worst              -10.0 dB    -12.02 dB    0, ff_hot_low (met in every attempt)
   power at tt             25 mW       24.07 mW     1 to 3 (met)
   ======================  ==========  ===========  ===========================

   No attempt met the gain window at both ends, because the spread between ss_cold and ff_hot_low
   (4.75, 4.87, 5.01 and 5.27 dB) is wider than the window.

Noise figure at 85 C
--------------------

ngspice holds every resistor at the circuit temperature, the model bench's 50 ohm source among them,
and the model divided each device's noise by that source's noise. At 85 C the source sat at 358 K, so
the excess noise factor read 1.235 times low and nf_dsb 0.77 dB low. The model now reads the source's
temperature back from its own part of each ``.noise`` run and rescales its noise to 290 K. ngspice's
resistor instance parameter ``temp`` was tried first and gave a noise temperature of the parameter plus
300.15 K at any circuit temperature, so it is not used. Referred to 290 K, the design before the tilt read
8.22 dB at ss_hot, 8.41 dB at ff_hot_low, 8.14 dB at ff, 1.98 V, 85 C with low passives (ff_hot_high)
and 9.14 dB at ff, 1.62 V, 85 C with high passives (ff_hot_low_rc_high), against 8 dB (model bench,
extracted core, 2026-12-24). Most of it was the RF chain's own: the stage 1 NMOS, the transconductor
NMOS, stage 2 and the two feedback resistors. Their noise grows with temperature while the constant-gm
core, near moderate inversion in regular devices, raises the stage currents by only about 11 % from 27
to 85 C. A scratch run with the three stage sinks 30 % wider read 7.36 dB at ff_hot_low_rc_high, so
the noise follows the stage current steeply there, but the power at tt (24.07 mW) left no room for more
current at every corner.

The stage 1 and transconductor sinks now take part of their current from a tilt leg: two core units
feed a diode with a poly resistor beside it, and the resistor's current, about vgs over R, is nearly
flat in temperature, so the diode's share rises steeply with it. Pushing the core itself into strong
inversion was tried in scratch operating points and rejected, because it moved current to the corners
with low passives rather than to the hot ones. The attempts, each with the model bench on the extracted
core at the four corners and five crossings (2026-12-24, scratch worktrees):

   ==========================  ======  =======  ======  =======  ======  ======  =========  ======  ======
   nf_dsb (dB), 290 K source   tt      ss_cold  ss_hot  ff_cold  ff_hot  ff_hot  ff_hot     ss_rc   ff_rc
                                                                 _low    _high   _low_rc    _low    _high
                                                                                 _high
   ==========================  ======  =======  ======  =======  ======  ======  =========  ======  ======
   Before                                       8.22             8.41    8.14    9.14
   1, whole sinks, R 60 um     6.49    7.03     7.56    5.89     7.40    7.05    8.06       6.08    6.41
   4, whole sinks, R 52 um     6.60    8.02     7.56    6.07     7.29    6.92    7.98       6.55    6.75
   5, split sinks, R 36 um     6.58    7.02     7.51    6.04     7.16    6.79    7.86       6.25    6.66
   ==========================  ======  =======  ======  =======  ======  ======  =========  ======  ======

Attempt 1 ran its sinks 5 to 7 % above the old at tt, because the sink currents were first set in
operating points without the HSPICE compatibility mode that sign-off uses, and drew 24.97 mW at tt. With
stage 2 tilted as well (attempt 2) the worst crossing read 7.71 dB but ss_cold rose to 7.89 dB, and a
resistor of 57 um with stage 2 on the core (attempt 3) read 7.94 and 7.20 dB. Attempt 4 held the tt
current 3 % above the old and steepened the tilt to reach the hot crossing, which starved stage 1 at
ss_cold (0.58 of its old current) and broke nf_dsb there. Attempt 5, committed, takes about two thirds
of each sink's tt current from the core and one third from a steeper tilt, which keeps 0.71 of the old
current at ss_cold and gives 1.31 times it at ff_hot_low_rc_high. Its code 15 gain in the model bench's
transistor run spans 17.59 dB (ss_rc_low) to 19.69 dB (ss_hot), the in-phase IIP3 is at least
-14.06 dBm (ss_cold), and rx_tran draws 24.63 mW at tt. The noise figure still leans on a steep
tilt, so a die whose tilt current sits low keeps less margin at the hot crossings (Design review,
row 76). Every row that held before the tilt still holds on attempt 5. The table gives the noise
figure and the rows that the change had to keep, at the four corners and five crossings. Empty cells
are conditions where the configurations do not run the row (power is specified at tt only, s11_core
and stability run at the four corners, psrr at the four corners and ss_rc_low).

.. list-table:: Noise figure and the kept rows on attempt 5, extracted core (clean-clone CI run of 16bb04b, 2026-12-24)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot_low
     - ff_hot_high
     - ff_hot_low_rc_high
     - ss_rc_low
     - ff_rc_high
   * - nf_dsb (dB), model
     - at most 8
     - 6.58
     - 7.02
     - 7.51
     - 6.04
     - 7.16
     - 6.79
     - 7.86
     - 6.25
     - 6.66
   * - cg_code15 (dB), rx_tran
     - 15 to 22
     - 19.28
     - 18.00
     - 19.69
     - 17.74
     - 17.83
     - 18.56
     - 18.55
     - 17.59
     - 18.36
   * - power (mW), rx_tran
     - at most 25 at tt
     - 24.63
     -
     -
     -
     -
     -
     -
     -
     -
   * - iip3 in phase (dBm), model
     - at least -15
     - -13.10
     - -14.06
     - -12.49
     - -12.50
     - -10.82
     - -10.99
     - -12.15
     - -12.44
     - -14.04
   * - s11 (dB)
     - at most -8
     - -12.55
     - -14.44
     - -13.01
     - -11.72
     - -10.93
     - -10.75
     - -11.12
     - -13.43
     - -12.38
   * - s11_core (dB)
     - at most -8
     - -13.95
     - -14.70
     - -14.29
     - -13.12
     -
     -
     -
     -
     -
   * - psrr, worst of 10 samples (dB)
     - at least 30
     - 55.62
     - 51.47
     - 53.85
     - 57.99
     -
     -
     -
     - 57.41
     -
   * - gain_range (dB), gain_steps
     - at least 15
     - 19.30
     - 17.65
     - 16.92
     - 20.63
     - 18.21
     - 19.64
     - 18.23
     - 17.29
     - 20.70
   * - gain_step_min (dB), gain_steps
     - at least 0.2
     - 1.21
     - 1.06
     - 1.01
     - 0.79
     - 1.02
     - 0.83
     - 0.85
     - 0.97
     - 0.69
   * - stability, worst phase margin (deg)
     - at least 45
     - 65.72
     - 64.46
     - 72.58
     - 56.62
     -
     -
     -
     -
     -

The tilt costs power where devices are fast and hot. rx_tran reads 35.14 mW at ff_hot_low and
47.14 mW at ff_hot_high against 24.63 mW at tt (clean-clone CI run of ebf9cf3), where the
specification sets no power limit.

