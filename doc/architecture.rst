Architecture
============

squall-rx is a 2.4 GHz merged LNA-mixer for the receiver of a wearable patch radio, built in SKY130 at
1.8 V with a 4-bit conversion gain code. A 50 ohm source drives it through an external lumped lattice
balun (inductor Q of 10), and a differential IF near 10 MHz leaves it into 2 pF per pin and 10 kohm
differential. It shares its supply with the patch's digital logic.

Signal path
-----------

::

   50 ohm -- lattice balun --+- rf_p - Cin - LNTA 1 - LNTA 2 - Cc1 - Gm -+- Cc2 - quad - RL -+- if_p
   source   1:4, Q 10,       +- rf_n - Cin - LNTA 1 - LNTA 2 - Cc1 - Gm -+- Cc2 - quad - RL -+- if_n
            18 nH shunt      :         headers ^v        header ^v       |                   :
                             :              triode shunt ----------------+-- sense (Gm CM)   :
                             :                   | gate                       |              :
                             :... rf_core .......|............................|..............:
                                                 |                            |
              gain[3:0] ---- dac (string, replica, tree, RC to sense) ---- replica on sense
              lo_p/lo_n ---- 2 x 50 ohm to lo_cm -- CML lo_buffer -- quad gates
              header_loops (reference, amplifier) -- header gates, sensing the header drains
              bias (constant gm, start-up) -- ibp_* into the loops, references to the blocks, lo_cm

Each side of the LNTA is a CMOS inverter (current reuse) with a res_high_po feedback resistor from drain
to gate, twice in cascade. Stage 2 is DC-coupled to stage 1, and at tt its NMOS runs at the current
density of stage 1, so both stages sit at the same bias voltage. Away from tt the bias tilt moves stage
1's current against stage 2's, and stage 2's feedback resistor carries the difference as DC (Design
review, row 79). The two sides of each stage share one PMOS header,
so the header node is a virtual ground for the differential signal and the header current sets each
stage's gm. The transconductor (Gm) is an inverter pair under one header, AC-coupled at both ends. Its
input cap Cc1 (about 380 fF) works into the Gm input capacitance and a 170 fF MIM cap across the two Gm
gates, which divides the LNTA output by about 3.2 at tt. Two 5/0.5 PMOS injectors put about 10 uA into
each Gm gate. The current returns through the 25 kohm feedback resistor and holds the gate above the
output.
Their gate is hi_gm, a diode of their own in ``header_loops``, and not the header gate, because the
header loop pulls that gate low at the slow corners. The Gm output current enters the common sources of
the double-balanced quad through Cc2. The quad carries its own NMOS tails (56 times a 20 uA reference)
and res_high_po loads of two legs a side.

Each header takes its gate from a loop in ``header_loops``. A PMOS reference of the header's own finger
geometry (24/0.5, four 6 um fingers) shares the header's gate and source and carries the bias sink
current from its ``ibp_*`` pin. A folded cascode amplifier with an NMOS input pair holds the reference's
drain at the header's drain, so the reference sees the header's own vgs and vds. The header then carries
its width ratio times the bias current, whether it is saturated or in triode.

.. list-table::
   :header-rows: 1

   * - Header
     - Size
     - Ratio to its reference
     - Gate
     - Drain
   * - LNTA stage 1
     - 1872/0.5, 312 fingers
     - 78
     - hg_lnta1
     - hdr1
   * - LNTA stage 2
     - 660/0.5, 110 fingers
     - 27.5
     - hg_lnta2
     - hdr2
   * - Transconductor
     - 1704/0.5, 284 fingers
     - 71
     - hg_gm
     - head

A 25 by 25 um MIM from each header gate to its reference's drain sets the loop's crossover through the
amplifier's gm, because the reference's own gain falls by more than 30 dB once the header is in triode.
A short poly resistor in series with each gate is where the ``stability`` bench breaks the loop. The
three amplifiers and hi_gm share a bias of about 10 uA from a poly resistor into an NMOS diode. It is not
mirrored from the bias pins, to avoid taking any of a pin's current away from its reference.

The MIM cap across the Gm gates keeps the gain from following the passives. Without it the Cc1 divider
was a MIM cap against a gate capacitance, and with the LNTA feedback resistors and the quad loads it
made the gain rise with the poly and MIM corner while every gm follows the transistors. With MIM caps
on both sides the ratio moves less, and the larger MIM load lowers the LNTA's own gain when the MIM
corner is high (Design notes, Gain across the passives).

Most of the conversion gain is taken in the quad loads rather than ahead of the quad. The RF current
that reaches the quad then stays small against the tails, and the Gm input swing, which was the largest
third-order term of the first cut, is cut by the Cc1 divider.

A triode nfet_01v8_lvt across the two Gm outputs diverts signal current away from the quad, so gain
falls as its gate rises. Two 2 kohm res_high_po from the Gm outputs form `sense`, the Gm output common
mode. The DAC string hangs from a replica nfet_01v8_lvt whose source is `sense`, whose drain is the
bottom of the string (tap 14) and whose gate joins the string at tap 5. The whole string current flows
through the replica into `sense` and back through the Gm NMOS. Taps are therefore measured from the
triode's own source voltage and threshold. Code 15 is the highest gain, where the tree ties the triode
gate to vss. Taps 14 to 0 are placed by ``tools/dac_taps.py`` from the kit model's simulated triode
conductance at tt (weak inversion included), and its output ``cells/dac_string.sp`` is committed.

The DAC filter capacitor returns to `sense`, not to vss. The quad sources carry a common-mode ripple
at twice the LO (about 70 mV), which Cc2 puts on the triode's drain and source. With the gate held to
vss the ripple modulated the triode's conductance and converted part of the RF current to the image,
which the quad brought to the same IF, so code 0 read high in conversion. With the cap on `sense` the
gate follows most of the ripple.

Every gain-setting gm comes from the constant-gm bias through mirrors and the header loops, and the
string is fed from the same bias current, so the triode's on-resistance follows RB squared over the
string resistance and the current division at the Gm output is a ratio of poly resistors.

Stage 1 and the transconductor are the exception. About a third of their sink current at tt comes from
a tilt leg in the bias block, where two core units feed an NMOS diode with a 36 um res_high_po beside
it. The resistor takes a nearly fixed current, the diode's vgs over R, so the diode's share of the
feed, and the sinks mirrored from it, rise steeply with temperature. Stage 1 carries 2.20 mA at
ss_cold, 4.29 mA at tt, 4.60 mA at ss_hot and 8.50 mA at ff_hot_high (header loops table below). The
extra current at 85 C holds the stages' gm, and with it the noise figure, which the constant-gm law
alone let rise above 8 dB there (Design notes, Noise figure at 85 C). Stage 2 and the DAC stay on the
core, so the LNTA's intercept at ss_cold and the gain steps keep their constant-gm ratios. The code 15
gain lies between 17.59 dB (ss_rc_low) and 19.69 dB (ss_hot) over the four corners and five crossings
(clean-clone CI run of 16bb04b, 2026-12-24).

The LO input is DC-coupled through a centre-tapped termination of 2 x 50 ohm held at lo_cm (1.15 V at
tt, made in the bias block). A generator connects through external DC blocks. Static benches drive
lo_cm +-0.4 V through 50 ohm a side, which puts the whole tail current in one switch of each pair.

Drawn core
----------

The drawn cell ``rf_core`` (``cells/rf_core.sp``, layout from ``layout/rf_core.tcl``) contains the whole
signal path from rf_p and rf_n to if_p and if_n: the input MIMs, both feedback resistors of each LNTA
side, Cc1 and the MIM across the Gm gates, the Gm self-bias resistors and injectors, Cc2, the gain shunt
with its sense resistors, and the quad with its tails, dummies and loads. Only the balun stays outside,
as a bench part. The header loops, the DAC, the LO buffer and the bias sit beside the core as schematic
cells.

The core's schematic instantiates each block's ``*_devices`` and ``*_passives`` subcircuits (the quad's
are ``quad_devices`` and ``quad_loads``), so the core and the block benches share one set of sizes. Each
block file keeps its old name as a wrapper with estimated wire loads, which only the block benches see.
The core's schematic carries no wire loads, and in the receiver the core is simulated as extracted
(capacitance only). The kit's MIM generator stops at 30 um a side, so each input cap is two units of
26.65 by 30 um and each Cc2 three units of 22.2 by 30 um. The resistors are the kit's fixed-width
res_high_po models in the schematics as well, because those are what Magic extracts.

Besides rf_p, rf_n, if_p, if_n, vdd and vss, the core has the ports below. The nets of the signal path
(in1, s1, ln, gate and gm of each side) are ports too, so that a bench can probe them in the extracted
view.

.. list-table::
   :header-rows: 1

   * - Port
     - Connected in squall_rx to
     - Description
   * - src_p, src_n
     - srcq_p, srcq_n
     - Quad sources on the Cc2 side
   * - srcq_p, srcq_n
     - src_p, src_n
     - Quad sources on the switches' side. The model bench keeps the pairs apart to place its
       ammeters between them
   * - lob_p, lob_n
     - lo_buffer outputs
     - Quad gates
   * - vgate, sense
     - dac
     - Gain shunt gate, and the Gm output common mode from the sense resistors
   * - hg_lnta1, hg_lnta2, hg_gm
     - header_loops
     - Gates of the stage 1, stage 2 and transconductor headers
   * - hdr1, hdr2, head
     - header_loops (hdr_lnta1, hdr_lnta2, hdr_gm)
     - Drains of the same headers, sensed by the loops
   * - hi_gm
     - header_loops
     - Gate of the transconductor's level-shift injectors
   * - ibn_quad
     - bias
     - 20 uA into the quad's tail reference

``make layout`` extracts the core with Magic and merges the parallel fingers that share all four nets,
model, size and junction geometry into one kit instance with ``m`` and ``mult`` set to the count.
``mult`` is set because the kit's mismatch scales with 1/sqrt(l w mult), and a summed width with ``nf``
is not used because it changes the model's evaluation. Every configuration that carries rf_core signs
off on this merged view through its ``extracted`` key, and ``make extraction-check`` holds it against
the finger-by-finger netlist.

Every row of the core is centred on the differential axis, with the p side on the left. From the top,
the rows are the input MIMs, the stage 1 and stage 2 feedback resistors, Cc1 with the cap across the
gates, the self-bias and sense resistors, the two header rows, the LNTA and Gm inverters, the gain
shunt, Cc2, the quad and the quad loads. The two feedback resistors of a stage sit in separate rows,
so that in1 and ln never share a routing channel. Each resistor pair sits between two dummies of its
own size, and the quad loads are placed p, n, n, p. A MIM's bottom plate is on its low-impedance side
(the balun for the input caps, the LNTA output for Cc1 and the quad source for Cc2). The quad is placed
in common centroid, with each switch drawn as two halves about the centre (dummy, sw1, sw3, sw4, sw2,
sw2, sw4, sw3, sw1, dummy). The layout fault ``body_leg_contacts`` leaves out the body contacts of
every device, which LVS catches.

Drawing the passives cost about 0.9 dB of conversion gain at tt and 1.0 dB at ss_hot, mostly in the
LNTA and in the share of the Gm current that reaches the quad (Design notes, Whole signal path drawn).

Blocks
------

The LNTA, transconductor and loop currents are from the ``header_loops`` block bench at tt on the
committed design, run with ``signoff sim`` on 2026-12-24 on the schematic with the bias block's own
sinks (header loops table below). The other currents are from ``mix_static`` with ideal 20 uA
references, taken before the signal path was drawn, the header loops were added and the bias block
gained its tilt leg, so the bias figure leaves out the tilt leg. The quad and LO buffer currents agree
with the ``mix_static`` run of 2026-12-24 in the budget below.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Contents
     - Supply current (tt)
   * - lnta
     - cells/lnta.sp
     - 3.2 pF input MIM caps. Stage 1: nfet_lvt 222/0.15, pfet_lvt 228/0.35, RF1 550 ohm, header
       1872/0.5 (78 times its reference). Stage 2: nfet_lvt 80/0.15, pfet_lvt 144/0.35, RF2, header
       660/0.5 (27.5 times)
     - 4.29 mA, 1.40 mA
   * - transconductor
     - cells/transconductor.sp
     - Cc1 13.5 x 13.5 um, 9 x 9 um MIM across the gates, nfet_lvt 66.5/0.15 and pfet_lvt 264/0.35 a
       side, header 1704/0.5 (71 times), RFB 25 kohm, two 5/0.5 injectors on hi_gm, Cc2 4 pF
     - 3.45 mA
   * - gain_shunt
     - cells/gain_shunt.sp
     - nfet_lvt 140/0.15 in 28 fingers, two 2 kohm sense resistors
     - 0
   * - quad
     - cells/quad.sp
     - Four nfet_lvt 20/0.15 switches, a 5 um dummy at each end, two 1.2 mA tails 140/2 (56 times a
       2.5/2 reference), loads of two res_high_po legs a side
     - 2.36 mA
   * - rf_core
     - cells/rf_core.sp
     - The drawn signal path, from the four blocks above
     -
   * - header_loops
     - cells/header_loops.sp
     - Three loops, each a 24/0.5 PMOS reference, a folded cascode amplifier (NMOS pair 40/2), a
       25 x 25 um MIM and a series gate resistor. A shared amplifier bias of about 10 uA, and the
       10/0.5 hi_gm diode
     - 0.21 mA, the three bias sink currents included
   * - dac
     - cells/dac.sp, cells/dac_string.sp
     - PMOS string source 160/1, 15-segment res_high_po string, replica, 4-level transmission-gate
       tree with a vss leg for code 15, local inverters, res_high_po and 1.25 pF MIM filter to sense
     - 0.04 mA
   * - lo_buffer
     - cells/lo_buffer.sp
     - 2 x 50 ohm termination (four 200 ohm legs a side), nfet_lvt 30/0.15 pair, 400 ohm loads,
       1.76 mA tail (88 x the reference)
     - 1.69 mA
   * - bias
     - cells/bias.sp
     - Constant-gm core (RB res_high_po, PMOS lvt l = 2), start-up injector, a tilt leg (two core
       units into an 8/1 diode beside a 0.69 by 36 um res_high_po) feeding part of the stage 1 and
       transconductor sinks, three sinks for the header loops and one 20 uA sink for the DAC, two
       20 uA sources, lo_cm from four units into a res_high_po and an NMOS diode
     - 0.16 mA
   * - squall_rx
     - cells/squall_rx.sp
     - Top level with estimated wire loads on the RF, LO and IF nets
     -

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - Differential RF from the balun, DC-blocked on chip
   * - lo_p, lo_n
     - input
     - Differential LO sine at 2.40 GHz, 0 dBm into 100 ohm differential, DC-coupled at lo_cm
   * - if_p, if_n
     - output
     - Differential IF, common mode below vdd by the tail current in the quad loads
   * - gain3..gain0
     - input
     - Gain code, CMOS levels of the shared supply, 15 is the highest gain
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, shared with digital logic

Inside the top level the bias block sinks a current from each ``ibp_*`` net and sources one into each
``ibn_*`` net. ``ibp_lnta1``, ``ibp_lnta2`` and ``ibp_gm`` end in the PMOS references of the header
loops, and ``ibp_dac`` in the DAC's string source diode. ``ibn_quad`` and ``ibn_lo`` end in NMOS diodes
in the quad and the LO buffer. The DAC and NMOS references carry 20 uA at tt. The three header sinks
are wider, and each sets its stage's current through the header ratio. Their currents at tt are listed
in Design notes (Header loops), and a bench that feeds the header pins from ideal sources must use them
rather than 20 uA.

Gain, current and noise budget
------------------------------

The table shows how gain, current and noise are shared among the stages on the committed design, with
the bias tilt. The block figures come from the block benches of ``benches/blocks/`` on the schematic,
each run with ``signoff sim`` at one corner on 2026-12-24. ``lnta_ac``, ``mix_static``, ``mix_tran``
and ``noise`` feed the header pins from ideal sources at the tt currents (54.9, 51.0 and 48.6 uA), so
their stage currents stay at the tt values at every corner. With the real bias the stage 1 and Gm
currents are about half of those at ss_cold and about 7 % above them at ss_hot (header loops table
below). These benches therefore flatter ss_cold most, and their noise figure there reads 2.6 dB below
the model's. ``two_tone`` runs the whole receiver with its own bias block. The conversion gain,
the model's noise figure and in-phase IIP3 and the power come from the model bench and ``rx_tran`` on
the committed design with the extracted core, the real bias and the header loops, 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure (code 15)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - Port to LNTA output, voltage gain (dB)
     - 23.4
     - 25.6
     - 23.6
     - 22.1
     - lnta_ac
   * - Gm from the LNTA output through Cc1 (mS a side)
     - 6.43
     - 7.84
     - 6.09
     - 6.57
     - mix_static
   * - Current division to the quad
     - 0.906
     - 0.914
     - 0.897
     - 0.910
     - mix_static
   * - Commutation factor
     - 0.593
     - 0.602
     - 0.574
     - 0.594
     - mix_tran
   * - Quad load (ohm a side)
     - 266
     - 296
     - 311
     - 223
     - mix_tran
   * - Conversion gain, extracted core (dB)
     - 19.28
     - 18.00
     - 19.69
     - 17.74
     - model, transistor run
   * - IIP3 at -35 dBm a tone (dBm)
     - -12.94
     - -14.06
     - -12.61
     - -12.24
     - two_tone
   * - DSB noise figure estimate, block bench (dB)
     - 6.32
     - 4.40
     - 7.25
     - 6.12
     - noise
   * - DSB noise figure, model (dB)
     - 6.58
     - 7.02
     - 7.51
     - 6.04
     - model
   * - IIP3, model in phase (dBm)
     - -13.10
     - -14.06
     - -12.50
     - -12.50
     - model
   * - LNTA current (mA)
     - 5.90
     - 5.90
     - 5.90
     - 5.90
     - lnta_ac
   * - Gm current with the header loops (mA)
     - 3.68
     - 3.68
     - 3.68
     - 3.70
     - mix_static
   * - Quad and LO buffer current (mA)
     - 2.36, 1.69
     - 2.39, 1.72
     - 2.34, 1.71
     - 2.37, 1.65
     - mix_static

The whole receiver draws 24.63 mW at tt (rx_tran, extracted core, committed design, 2026-12-24). The
noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The RF
chain is taken in both sidebands at the quad input with one switch of each pair on, and the quad, its
loads and the LO buffer at the IF output, as the mean of 32 static states along the quad's recorded
gate waveform. The noise block bench weights the quad by the trapezoid.

The PMOS headers have little voltage across them at the slow corners. With diode references they carried
only 68 to 75 % of their ratio at ss_cold and ss_rc_low, because each header sat near 0.2 V while its
diode sat near 0.75 V (whole-receiver operating point, taken before the loops). The header loops close
this shortfall. The table below is the ``header_loops`` block bench on the committed design, which runs
the real bias block. It was run with ``signoff sim`` on 2026-12-24 through ``benches/blocks/blocks.toml``
at the four corners and ``benches/crossings.toml`` at the five crossings. The share is the stage current
over its ratio times the current at its bias pin, and the gate transfer is the one of the three gates
farthest from one. Every stage lies within 0.61 % of its ratio (the transconductor at ss_cold), even
with 121 mV across the transconductor's header at ss_rc_low. The smallest amplifier headroom is 24 mV,
for stage 2 at ff_hot_high. Before the bias tilt, the ratio's sigma under the kit's mismatch was 2.0 to
4.1 % over 20 samples at tt and ss_rc_low (scratch deck, before the stage 1 sink was widened). The
replica loops tried first gave 12 to 38 %, because their small replica devices matched poorly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage current (mA) and share of its ratio, stage 1, stage 2, Gm
     - Gate (V)
     - Header vds (V)
     - Amplifier headroom (mV)
     - Injector (uA)
     - Gate to vdd at 1, 10 MHz (worst)
     - Loops (uA)
   * - tt
     - 4.287 (100.0 %), 1.403 (100.0 %), 3.452 (100.0 %)
     - 1.190, 1.203, 1.203
     - 0.475, 0.572, 0.461
     - 78, 77, 77
     - 10.9
     - 1.03, 0.95
     - 211
   * - ss_cold
     - 2.202 (100.6 %), 1.058 (100.5 %), 1.770 (100.6 %)
     - 0.890, 0.866, 0.900
     - 0.205, 0.230, 0.196
     - 80, 81, 80
     - 7.6
     - 1.08, 0.95
     - 131
   * - ss_hot
     - 4.599 (100.4 %), 1.318 (100.4 %), 3.692 (100.4 %)
     - 0.975, 1.021, 0.989
     - 0.233, 0.365, 0.217
     - 79, 77, 79
     - 7.6
     - 1.04, 0.95
     - 200
   * - ff_cold
     - 4.290 (99.7 %), 1.558 (99.7 %), 3.476 (99.6 %)
     - 1.396, 1.396, 1.407
     - 0.724, 0.797, 0.699
     - 75, 75, 74
     - 15.8
     - 1.02, 1.04
     - 238
   * - ff_hot_low
     - 7.625 (99.7 %), 1.846 (99.8 %), 6.140 (99.7 %)
     - 1.084, 1.162, 1.101
     - 0.352, 0.554, 0.324
     - 77, 69, 76
     - 10.6
     - 1.07, 0.96
     - 310
   * - ff_hot_high
     - 8.496 (99.8 %), 1.946 (99.8 %), 6.843 (99.8 %)
     - 1.451, 1.531, 1.470
     - 0.677, 0.900, 0.646
     - 72, 24, 71
     - 14.9
     - 1.02, 0.97
     - 354
   * - ff_hot_low_rc_high
     - 4.890 (99.8 %), 1.261 (99.7 %), 3.936 (99.8 %)
     - 1.168, 1.218, 1.184
     - 0.482, 0.641, 0.460
     - 72, 44, 71
     - 8.7
     - 1.03, 0.95
     - 210
   * - ss_rc_low
     - 3.403 (100.5 %), 1.531 (100.4 %), 2.739 (100.5 %)
     - 0.829, 0.816, 0.838
     - 0.131, 0.170, 0.121
     - 81, 82, 81
     - 9.4
     - 1.19, 0.96
     - 189
   * - ff_rc_high
     - 2.732 (99.6 %), 1.082 (99.6 %), 2.212 (99.6 %)
     - 1.444, 1.435, 1.453
     - 0.809, 0.859, 0.786
     - 73, 73, 72
     - 12.9
     - 1.03, 0.96
     - 165


Corners and benches
-------------------

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V,
-20 C), with poly resistors and MIM caps high at ss and low at ff. The crossings of ``make crossings``
(``benches/crossings.toml``) are ff at 85 C with passives low at 1.62 V (ff_hot_low) and at 1.98 V
(ff_hot_high), ff at 85 C and 1.62 V with passives high (ff_hot_low_rc_high), ss at -20 C and 1.62 V
with passives low (ss_rc_low), and ff at -20 C and 1.98 V with passives high (ff_rc_high).
``signoff/squall_rx_crossings.toml`` holds cg_code15, gain_range, gain_step_min, s11, nf_dsb and iip3
at the same five crossings, and psrr at ss_rc_low, with the extracted core. Every bench is a plain
ngspice deck unless marked as a command.

.. list-table::
   :header-rows: 1

   * - Bench
     - Rows
     - What it runs
   * - rx_tran
     - cg_code15_tt, cg_code15, power
     - Whole receiver from its operating point at code 15 (the parameter ``code`` sets another), RF
       -40 dBm at 2.41 GHz, LO 2.40 GHz, 150 ns at 10 ps. ``squall.rx_tran`` integrates each tone
       exactly over the simulator's own steps in the last 100 ns
   * - gain_steps
     - gain_range, gain_step_min
     - Hard-switched static quad, AC at 2.41 GHz for each of the 16 codes, the differential voltage
       across the quad sources relative to code 15
   * - s11
     - s11
     - AC at the 50 ohm port, 2.40 to 2.48 GHz, codes 0 and 15
   * - psrr
     - psrr
     - AC from vdd at 1 and 10 MHz, both quad states, codes 0 and 15, gain bits driven from the shared
       supply, 10 mismatch samples
   * - offset
     - if_offset
     - LO running, no RF, mean differential IF over 100 ns, 10 samples at tt
   * - stability (command)
     - stability
     - Tian's loop gain at both sides of each feedback resistor at once, differential and common mode,
       for LNTA stages 1 (with the balun) and 2 and the Gm self-bias loop, and single-ended at the
       series gate resistor of each header loop, in the whole receiver at code 15 with the given
       rf_core (schematic or extracted), swept from 1 kHz. Each loop is found by the nets that its
       resistors join
   * - startup
     - startup
     - Bias block with its loads, supply ramps of 1 us and 100 us from zero. The final value is the
       live operating point, which must hold gm times RB within 20 % of one
   * - model (command)
     - nf_dsb, iip3, model_agreement
     - The model's block runs inside the whole receiver with its bias block and the given rf_core, then
       the whole receiver at codes 0 and 15 with the rx_tran plan (see Model)
   * - sequencer (command)
     - sequencer_bench, sequencer_reset
     - Icarus: the self-checking bench against a reference model written apart from the RTL, and the
       reset test, which counts outputs left X or Z
   * - flow (command)
     - flow_setup, flow_hold, flow_route
     - The kit's OpenROAD flow on sky130hd at the slow and fast corners with a 5 % derate and a 50 MHz
       clock, then both Icarus tests on the routed netlist
   * - core_s11 (rf_core configuration)
     - s11_core
     - rf_core with the header loops through the balun, the loops' bias currents at tt through 2 Mohm,
       gain shunt gate through 10 kohm at 0 V and at vdd, 2.40 to 2.48 GHz

The block benches of ``benches/blocks/`` are design aids and gate nothing: ``lnta_ac``, ``mix_static``,
``mix_tran``, ``ctl_dac``, ``ctl_bias``, ``header_loops`` (stage currents against their ratios, gate
ranges, supply ripple at the gates and start-up), ``two_tone`` (the whole receiver with the tone plan of
the iip3 row, with the level as the parameter ``tone_dbm``) and ``noise`` (the noise estimate above,
which prints that it is one).

Model
-----

``squall/model.py`` holds the equations and ``benches/model.py`` measures their parameters at the
corner it runs at. Every block run is a deck on the whole receiver with its bias block, so the bias
current of that corner is in every figure, and the drawn core is the extracted one in sign-off. The
conversion gain at each code is

.. math::

   CG(code) = A_{rf} \, D \, G(code) \, \eta(code) \, c \, H

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Run
   * - A_rf
     - LNTA differential output over the port voltage at 2.41 GHz
     - AC, quad hard-switched
   * - D
     - Cc1 divider, transconductor gate over LNTA output
     - AC
   * - G(code)
     - Short-circuit output current of the transconductor and shunt over gate voltage
     - AC, with a test current for the output impedance Z_o(code)
   * - eta(code)
     - abs(Z_o / (Z_o + Z_q)), with Z_q the quad's input impedance with the LO running
     - the quad's two-tone transient
   * - c
     - Commutation factor, conversion transimpedance over static transimpedance
     - the quad's two-tone transient and a 10 MHz AC test current
   * - H
     - Static transimpedance of the quad and its loads at 10 MHz
     - AC test current, one switch of each pair on

The DSB noise factor is one plus the excess of the RF chain and of the quad, both referred to the
source's noise at the quad input in both sidebands, from ``.noise`` at 2.39 and 2.41 GHz and at the
IF. The quad's switches, loads and LO buffer count as the mean of ``.noise`` at 32 equally spaced
phases of the LO period, each with the quad gates held through the LO buffer's static transfer at the
voltages that the quad's two-tone transient gives at that phase, and referred through c H. The tails'
white noise counts in the hard-switched state, converted like the signal. The source's noise is
measured at the quad input through the static division d, so the quad's term is scaled by
(abs(d) / eta) squared and the tails' by abs(d) squared, the part of a tail's current that reaches the
switches against the source's in conversion. Noise folded from 3LO +- IF is left out. ngspice has no periodic
noise analysis, so the figure is an estimate and the bench says so. The intercept is the coherent
cascade of the RF chain (two tones at the port, LO held still) and the quad (two test currents into its
sources at the RF chain's output level for -35 dBm a tone, LO running), both with tones at 2413.125
and 2417.25 MHz against an LO at 2400.75 MHz in one 242.4 ns window, after 30 ns of settling for the
RF chain and 100 ns for the quad. The RF chain's current is moved from the static division to eta at
code 15 before the cascade. Supply coupling is printed as the common mode at the LNTA, transconductor
and IF outputs per volt of supply at 1 and 10 MHz, codes 0 and 15. The same run simulates the whole
receiver at codes 0 and 15 with the rx_tran plan, and cg_error_db is the larger of the two differences.

Production test
---------------

``rtl/sequencer.sv`` steps the gain code for the tester. With test_en low, gain follows code_in
combinationally and the sequencer is held clear, without a clock. When test_en rises, code 0 is
applied at once and the count starts on the first clock edge after it. Each code is held DWELL = 128
clocks, and strobe rises SETTLE = 64 clocks after each code change and stays high to the end of the
dwell. Code 0 has 64 to 65 clock periods to its strobe, because test_en is not aligned to the clock.
After code 15's one window, strobe stays low and gain stays at 15 until test_en falls, which drops
strobe at once. At 50 MHz a sweep takes 41 us and each strobe comes 1.28 us after its code change,
seven times the 180 ns that the DAC filter may reach at ss with R and C high.

