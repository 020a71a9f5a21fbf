squall-rx datasheet
===================

squall-rx is a 2.4 GHz merged LNA-mixer with a 4-bit conversion gain code, built at transistor level
in SKY130 at 1.8 V for the receiver of a wearable patch radio. A 50 ohm source drives it through an
external lattice balun, and a differential IF near 10 MHz leaves it into 2 pF per pin and 10 kohm
differential. The gain code sets the conversion gain over about 20 dB in steps of about 1.3 dB, and
code 15 is the highest gain. A production-test sequencer beside the receiver steps the code from 0 to
15 on the tester's clock and raises a strobe on each code.

Block diagram
-------------

::

                  external     :                      rf_core (drawn)                     :
   50 ohm --- lattice balun ---+- rf_p - LNTA 1 - LNTA 2 - Gm -+- quad - loads -+- if_p --+-- 2 pF, 10 kohm
   source     1:4, Q 10        +- rf_n - LNTA 1 - LNTA 2 - Gm -+- quad - loads -+- if_n --+
                               :   three headers               |    ^ gates               :
                               :        ^v  triode shunt ------+    |                     :
                               :        ||       ^ gate             |                     :
                               :........||.......|..................|.....................:
                                        ||       |                  |
   header_loops (gates ^, drains v) ----++       |                  lo_buffer (CML) -- lo_p, lo_n
                                                 |
   gain3..gain0 -- dac (string, replica, tree, RC filter)
        ^
   sequencer (clk, test_en, code_in)     bias (constant gm, start-up) -- references to every block

The LNTA is two current-reuse inverter stages a side with resistive shunt feedback. The inverter
transconductor (Gm) is AC-coupled into the common sources of a double-balanced quad with res_high_po
loads. The two LNTA stages and the transconductor each hang from a PMOS header, whose gate is driven by
a loop that makes the header carry a fixed multiple of its bias current, saturated or in triode. A triode NMOS across the two Gm outputs diverts signal current away from the quad, so the gain
falls as its gate rises. The DAC drives that gate from a res_high_po string fed by the constant-gm bias
current and hung from a replica of the triode, so the gain steps are set by ratios of poly resistors.
The drawn core rf_core holds the whole signal path from rf_p and rf_n to if_p and if_n, and only the
balun is external. The design is described in Architecture.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - rf_p, rf_n
     - input
     - Differential RF from the balun, 200 ohm differential, DC-blocked on chip
   * - lo_p, lo_n
     - input
     - Differential LO sine, 0 dBm into 100 ohm differential, DC-coupled at lo_cm (1.15 V at tt). A
       generator connects through external DC blocks
   * - if_p, if_n
     - output
     - Differential IF, common mode below vdd by the quad's tail current in its loads
   * - gain3..gain0
     - input
     - Gain code, CMOS levels of the shared supply, 15 is the highest gain
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, shared with digital logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - RF input band
     - 2.40
     -
     - 2.48
     - GHz
   * - RF source, through the external balun (1:4 in impedance, inductor Q of 10)
     -
     - 50
     -
     - ohm
   * - LO frequency (RF minus the IF)
     -
     - 2.40
     -
     - GHz
   * - LO level into 100 ohm differential
     -
     - 0
     -
     - dBm
   * - IF
     -
     - 10
     -
     - MHz
   * - IF load per pin, and across the pins
     -
     - 2, 10
     -
     - pF, kohm
   * - Gain code
     - 0
     -
     - 15
     -

Every figure below is taken at the four sign-off corners, in which process, supply, temperature and
passives move together. The crossings of the specified ranges that the corners leave out are run as
well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - vdd (V)
     - Temperature (C)
     - Poly resistors and MIM caps
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.62
     - -20
     - high
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
   * - ff_cold
     - ff
     - 1.98
     - -20
     - low
   * - ff_hot_low (crossing)
     - ff
     - 1.62
     - 85
     - low
   * - ss_rc_low (crossing)
     - ss
     - 1.62
     - -20
     - low
   * - ff_rc_high (crossing)
     - ff
     - 1.98
     - -20
     - high

Electrical characteristics
--------------------------

The table holds every row of the specification and of the sign-off limits, and each limit is the
specification's. The source says whether a figure comes from the schematic, the extracted core or the
model. The extracted core is rf_core extracted with capacitance only, in the merged view that ``make
layout`` writes, while the DAC, the LO buffer and the bias stay schematics. Each run column names the
bench and how it was run, and every figure in it is of the committed design on 2026-12-23, at the
corner of its column. A row with no figure at a corner says why in its run column.

.. csv-table::
   :header: "Row", "Parameter", "Limit", "tt", "ss_cold", "ss_hot", "ff_cold", "Unit", "Source", "Run"
   :widths: 10 20 7 6 6 6 6 5 12 22

   "cg_code15_tt, cg_code15", "Conversion gain, code 15, 2.41 GHz to 10 MHz", "15 to 22", "19.60", "17.28", "17.67", "19.69", "dB", "extracted core", "rx_tran, signoff sim, 2026-12-23"
   "", "Conversion gain, code 15, schematic", "", "21.32", "19.51", "19.87", "21.05", "dB", "schematic", "rx_tran, signoff sim --schematic, 2026-12-23"
   "power", "Supply power, code 15, 1.8 V", "at most 25", "23.51", "", "", "", "mW", "extracted core", "rx_tran, signoff sim, 2026-12-23, specified at tt only"
   "gain_range", "Gain range, code 0 to 15, small-signal", "at least 15", "19.74", "18.33", "18.55", "20.57", "dB", "extracted core", "gain_steps, signoff sim, 2026-12-23"
   "gain_step_min", "Smallest step between adjacent codes, rising", "at least 0.2", "1.20", "1.08", "1.11", "0.76", "dB", "extracted core", "gain_steps, signoff sim, 2026-12-23"
   "", "Gain range in conversion, code 0 to 15", "", "19.58", "18.07", "18.37", "20.44", "dB", "extracted core", "rx_tran at each code, make conversion-steps, 2026-12-23"
   "s11", "S11, 2.40 to 2.48 GHz, codes 0 and 15, worst", "at most -8", "-14.69", "-15.75", "-13.72", "-12.89", "dB", "extracted core", "s11, signoff sim, 2026-12-23"
   "s11_core", "S11 of the drawn core alone through the balun", "at most -8", "-16.39", "-18.30", "-14.78", "-14.96", "dB", "extracted core", "core_s11, signoff run of signoff/rf_core.toml, 2026-12-23"
   "psrr", "Supply rejection at 1 and 10 MHz to the differential IF, worst of 10 samples and both quad states", "at least 30", "61.29", "58.02", "59.80", "62.62", "dB", "extracted core, mismatch", "psrr, signoff sim, 2026-12-23"
   "if_offset", "IF DC offset before trim, sigma of 10 samples", "no limit", "2.55", "2.60", "2.74", "2.44", "mV", "extracted core, mismatch", "offset, signoff sim, 2026-12-23"
   "nf_dsb", "DSB noise figure, code 15, 10 MHz IF, estimate from .noise", "at most 8", "6.27", "7.72", "7.79", "5.58", "dB", "model, extracted core", "model, signoff sim, 2026-12-23"
   "nf_dsb_stretch", "DSB noise figure, stretch", "at most 5", "6.27", "7.72", "7.79", "5.58", "dB", "model, extracted core", "model, signoff sim, 2026-12-23, missed"
   "", "DSB noise figure, schematic core", "", "", "", "7.04", "", "dB", "model, schematic", "model, signoff sim --schematic, 2026-12-23, ss_hot only"
   "iip3", "IIP3, code 15, tones 4.125 MHz apart at -35 dBm", "at least -15", "-13.46", "-13.97", "-11.90", "-13.36", "dBm", "model, extracted core", "model, signoff sim, 2026-12-23"
   "iip3_stretch", "IIP3, stretch", "at least -10", "-13.46", "-13.97", "-11.90", "-13.36", "dBm", "model, extracted core", "model, signoff sim, 2026-12-23, missed"
   "", "IIP3 of the whole receiver at -35 dBm a tone", "", "-12.34", "-13.01", "-11.02", "-12.25", "dBm", "extracted core", "two_tone, make two-tone-record, 2026-12-23"
   "", "IIP3 of the whole receiver at -45 dBm a tone", "", "-12.42", "-13.30", "-11.01", "-12.35", "dBm", "extracted core", "two_tone, make two-tone-record, 2026-12-23"
   "", "IIP3 from the fitted 1:1 and 3:1 lines", "", "-12.42", "", "", "", "dBm", "extracted core", "two_tone at six levels, make plots, 2026-12-23, run at tt only"
   "model_agreement", "Model against transistors, conversion gain at codes 0 and 15, worst", "at most 1", "0.40", "0.53", "0.31", "0.39", "dB", "model against the receiver, extracted core", "model, signoff sim, 2026-12-23"
   "stability", "Phase margin, worst negative-feedback loop", "at least 45", "77.22", "65.51", "71.61", "82.45", "deg", "extracted core", "stability, signoff sim, 2026-12-23"
   "startup", "Bias start-up after a supply ramp, worst time to 5 %", "at most 10", "0", "0.13", "0.04", "0", "us", "schematic (bias)", "startup, signoff sim, 2026-12-23"
   "sequencer_bench", "Sequencer against its reference model, failed checks", "0", "0", "", "", "", "", "RTL", "sequencer, signoff sim, 2026-12-23"
   "sequencer_reset", "Sequencer outputs unknown after reset", "0", "0", "", "", "", "", "RTL", "sequencer, signoff sim, 2026-12-23"
   "flow_setup, flow_hold", "Worst setup and hold slack after routing, 5 % derate", "at least 0", "7.85, 0.17", "", "", "", "ns", "routed sequencer", "flow, signoff sim, 2026-12-23"
   "flow_route", "Violations after detailed routing", "0", "0", "", "", "", "", "routed sequencer", "flow, signoff sim, 2026-12-23"

Every row is met at every corner, and nf_dsb keeps 0.21 dB to spare at ss_hot. Both stretch rows are
missed at every corner. The sequencer and flow rows run at one corner, because the RTL has no process
corner and the flow times its own slow and fast corners.

The model's iip3 reads 0.88 to 1.12 dB below the whole receiver's at -35 dBm a tone, because the model
adds the products of the RF chain and of the quad in phase. Between -45 and -35 dBm a tone the
receiver's IM3 products rise by 2.93 to 3.04 dB per dB and its tones by 0.99 dB per dB, so both levels
lie in the third-order region (``make two-tone-record``, build/two_tone_record.out).

The crossings of the specified ranges that the corners leave out are signed off for the gain, the steps
and the match in ``signoff/squall_rx_crossings.toml``. The model bench, the whole-receiver two-tone and
the noise block bench run at the same crossings in ``make crossings``. Every figure in the table is of
the committed core, extracted in the merged view, from runs of 2026-12-23.

.. csv-table::
   :header: "Row", "Limit", "ff_hot_low", "ss_rc_low", "ff_rc_high", "Unit", "Run"
   :widths: 14 10 9 9 9 6 28

   "cg_code15", "15 to 22", "16.43", "15.85", "21.67", "dB", "rx_tran, signoff sim of the crossings configuration"
   "gain_range", "at least 15", "19.11", "18.67", "20.47", "dB", "gain_steps, signoff sim of the crossings configuration"
   "gain_step_min", "at least 0.2", "1.05", "1.03", "0.66", "dB", "gain_steps, signoff sim of the crossings configuration"
   "s11", "at most -8", "-12.73", "-17.04", "-13.66", "dB", "s11, signoff sim of the crossings configuration"
   "nf_dsb", "at most 8", "7.06", "7.39", "5.57", "dB", "model, make crossings"
   "iip3", "at least -15", "-10.72", "-12.73", "-15.38", "dBm", "model, make crossings"
   "", "IIP3 of the whole receiver at -35 dBm a tone", "-10.12", "-11.93", "-13.78", "dBm", "two_tone, make crossings"

The four rows of the crossings configuration hold at every crossing. The code 15 gain keeps 0.85 dB
above 15 dB at ss_rc_low and 0.33 dB under 22 dB at ff_rc_high. The model meets nf_dsb at every
crossing. Its iip3 misses -15 dBm at ff_rc_high by 0.38 dB, while the whole receiver's two-tone reads
-13.78 dBm there. The miss stands open in ``signoff/pending`` as crossing_iip3 (Design notes,
Crossings). The noise block bench runs on the schematic, feeds every block from an ideal 20 uA,
applies no current division and weights the quad by the trapezoid. It reads 8.57, 7.53 and 5.05 dB at
the three crossings (``make crossings``, 2026-12-23) and gates nothing.

Typical characteristics
-----------------------

The plots below are made by ``make plots``, which runs the benches of ``benches/plots.toml`` in
build/plots and draws them with ``tools/plots.py``. Every one is of the committed core, extracted in the
merged view, with the DAC, the LO buffer and the bias as schematics, and the figures quoted with them
come from its run of 2026-12-23.

.. image:: plot_gain_code.png
   :width: 100%

The conversion gain is plotted at tt and at the corners of the lowest and highest code 15 gain. Code 15
is the rx_tran transient in conversion at each corner, and every other code is stepped down from it by
the small-signal steps of gain_steps. The middle codes therefore read up to 0.63 dB low against a
transient at each code (0.47 dB at tt, 0.44 dB at ss_cold and 0.63 dB at ff_cold), while the range
agrees within 0.26 dB (``make conversion-steps``, extracted core, 2026-12-23). The cause lies in the
quad and is described in Design notes, Gain steps in conversion.

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "ff_cold", "Unit"

   "Conversion gain, code 0", "-0.14", "-1.06", "-0.88", "dB"
   "Conversion gain, code 15", "19.60", "17.27", "19.69", "dB"
   "Range, code 0 to 15", "19.74", "18.33", "20.57", "dB"

.. image:: plot_s11.png
   :width: 100%

S11 at tt is swept from 2.30 to 2.60 GHz in 5 MHz steps at codes 0 and 15, which differ by less than
0.04 dB. It rises with frequency from -18.2 dB at 2.30 GHz to -12.6 dB at 2.60 GHz. The worst point from
2.40 to 2.48 GHz lies at the band edge, 2.48 GHz, with -14.69 dB at code 0 and -14.72 dB at code 15.

.. image:: plot_two_tone.png
   :width: 100%

The two-tone plot is the whole receiver at code 15 and tt, with two tones at 2413.125 and 2417.25 MHz
against an LO at 2400.75 MHz, from -50 to -25 dBm a tone. The IF tone is the mean of the two tones, and
IM3 is the larger of the two products. Lines of slope 1 and 3 are fitted at -35 dBm a tone and below,
where the tone still rises within 0.1 dB of 1:1, and cross at the intercept.

.. csv-table::
   :header: "Figure", "Value", "Unit"

   "IIP3 from the fitted lines", "-12.42", "dBm"
   "OIP3 from the fitted lines, differential peak", "-3.54", "dBV"
   "Free slope of the IF tone, -50 to -35 dBm", "0.99", ""
   "Free slope of IM3, -50 to -35 dBm", "2.97", ""
   "IIP3 of the two_tone bench at each level, -50 to -35 dBm", "-12.51 to -12.34", "dBm"
   "IIP3 of the two_tone bench at -30 and -25 dBm", "-12.06, -11.37", "dBm"

The fitted intercept with the extracted core reads 0.68 dB above the schematic figure of the two_tone
block bench at -35 dBm a tone, -13.10 dBm (two_tone, tt, schematic, 2026-12-23). Neither is the gating
iip3 figure, which comes from the model.

Production test
---------------

The sequencer (``rtl/sequencer.sv``) is synthesised on sky130_fd_sc_hd and drives gain3..gain0.

.. list-table::
   :header-rows: 1
   :widths: 15 12 8 65

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - Tester clock, up to 50 MHz
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low
   * - test_en
     - input
     - 1
     - High runs the sweep. Low clears the sweep asynchronously, without a clock
   * - code_in
     - input
     - 4
     - Gain code in normal operation
   * - gain
     - output
     - 4
     - To gain3..gain0 of the receiver
   * - strobe
     - output
     - 1
     - High while the code on gain may be captured

With test_en low, gain follows code_in combinationally and strobe is low, so the gain code works in the
patch with the tester clock stopped. When test_en rises, gain starts at code 0 and steps up by one every
DWELL clocks. Strobe rises SETTLE clocks after each code change and falls on the clock edge that brings
the next code, so every code has exactly one capture window. After the window of code 15, gain holds 15
and strobe stays low until test_en falls. Strobe falls at once when test_en falls, and a new sweep
starts at code 0 when it rises again. test_en is not aligned to the clock, so the count starts on the
first clock edge after it rises, and code 0 has 64 to 65 clock periods to its strobe and one clock more
of dwell than the other codes.

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - At 50 MHz
   * - Dwell on each code (DWELL)
     - 128
     - 2.56 us
   * - Code change to strobe rising (SETTLE)
     - 64
     - 1.28 us
   * - Strobe window on each code
     - 64, clocks 64 to 127 of the dwell
     - 1.28 us, 12.8 periods of a 10 MHz IF
   * - Whole sweep, codes 0 to 15
     - 2048
     - 40.96 us

SETTLE must exceed seven time constants of the DAC filter at ss with R and C high, so that filter is
kept below 180 ns. The block bench ctl_dac reads a time constant of 98.3 ns at ss_hot and 95.3 ns at
ss_cold, and settling to 1 % of the full step in 393 ns and 365 ns, against the 1.28 us of SETTLE at
50 MHz (schematic, runs of 2026-12-23). ``make test-sweep`` drives the DAC and gain shunt on
transistors at each of the four corners from the sequencer RTL through a whole sweep. It reads a time
constant of at most 94.8 ns (ss_hot), and every code lies within 0.0023 dB of its final gain at its
strobe, the worst being code 4 at ff_cold (test_sweep, four corners, committed core extracted in the
merged view, 2026-12-23). DWELL and
SETTLE are parameters of the RTL.

Layout
------

.. image:: rf_core_layout.png
   :width: 100%

The drawn core rf_core contains the whole signal path from rf_p and rf_n to if_p and if_n: the input
MIMs, the LNTA with both feedback resistors of each side, the transconductor with Cc1, the MIM across its
gates, its self-bias resistors and Cc2, the gain shunt with its sense resistors, and the quad with its
tails and loads. Every row is centred on the differential axis, and the two halves of each block are
mirrored about it. The quad is placed in common centroid, with each switch split into two halves about
the axis (dummy, sw1, sw3, sw4, sw2, sw2, sw4, sw3, sw1, dummy), the quad loads are placed p, n, n, p,
and each resistor pair sits between dummies of its own size. The picture shows the whole core above and
the quad row enlarged below. It is made by ``make layout-png``.

The balun is external. The header loops, the DAC, the LO buffer, the bias and the sequencer are not
drawn, and are simulated as schematics. rf_core is checked by its own configuration
(``signoff/rf_core.toml``) for DRC, LVS against its schematic, and the core's input match.
The layout fault body_leg_contacts is caught by LVS.
