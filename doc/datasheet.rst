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
   * - ff_hot_high (crossing)
     - ff
     - 1.98
     - 85
     - low
   * - ff_hot_low_rc_high (crossing)
     - ff
     - 1.62
     - 85
     - high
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
model. The extracted core is rf_core, the whole signal path, extracted with capacitance only in the
merged view that ``make layout`` writes, while the DAC, the LO buffer, the header loops and the bias stay
schematics. Each run column names the bench and the run, and every figure is of the committed design at
the corner of its column. Conversion gain is the differential IF amplitude over the RF amplitude at the
balun's 50 ohm port.

.. csv-table::
   :header: "Row", "Parameter", "Limit", "tt", "ss_cold", "ss_hot", "ff_cold", "Unit", "Source", "Run"
   :widths: 10 20 7 6 6 6 6 5 12 22

   "cg_code15_tt, cg_code15", "Conversion gain, code 15, 2.41 GHz to 10 MHz", "15 to 22", "19.28", "18.00", "19.69", "17.74", "dB", "extracted core", "rx_tran, clean-clone CI run of 16bb04b, 2026-12-24"
   "power", "Supply power, code 15, 1.8 V", "at most 25", "24.63", "", "", "", "mW", "extracted core", "rx_tran, clean-clone CI run of 16bb04b, 2026-12-24, specified at tt only"
   "", "Supply power, code 15, at each corner's supply", "", "24.63", "13.42", "22.19", "28.88", "mW", "extracted core", "rx_tran, clean-clone CI run of 16bb04b, 2026-12-24"
   "gain_range", "Gain range, code 0 to 15, small-signal", "at least 15", "19.30", "17.65", "16.92", "20.63", "dB", "extracted core", "gain_steps, clean-clone CI run of 16bb04b, 2026-12-24"
   "gain_step_min", "Smallest step between adjacent codes, rising", "at least 0.2", "1.21", "1.06", "1.01", "0.79", "dB", "extracted core", "gain_steps, clean-clone CI run of 16bb04b, 2026-12-24"
   "", "Gain range in conversion, code 0 to 15", "", "19.21", "17.46", "16.81", "20.54", "dB", "extracted core", "rx_tran at each code, make conversion-steps, 2026-12-24"
   "s11", "S11, 2.40 to 2.48 GHz, codes 0 and 15, worst", "at most -8", "-12.55", "-14.44", "-13.01", "-11.72", "dB", "extracted core", "s11, clean-clone CI run of 16bb04b, 2026-12-24"
   "s11_core", "S11 of the drawn core alone through the balun", "at most -8", "-13.95", "-14.70", "-14.29", "-13.12", "dB", "extracted core", "core_s11, clean-clone CI run of 16bb04b, 2026-12-24"
   "psrr", "Supply rejection at 1 and 10 MHz to the differential IF, worst of 10 samples and both quad states", "at least 30", "55.62", "51.47", "53.85", "57.99", "dB", "extracted core, mismatch", "psrr, clean-clone CI run of 16bb04b, 2026-12-24"
   "if_offset", "IF DC offset before trim, sigma of 10 samples", "no limit", "3.20", "", "", "", "mV", "extracted core, mismatch", "offset, clean-clone CI run of 16bb04b, 2026-12-24, tt only"
   "nf_dsb", "DSB noise figure, code 15, 10 MHz IF, estimate from .noise, referred to a 50 ohm source at 290 K at the balun's port, so the balun's loss is counted", "at most 8", "6.58", "7.02", "7.51", "6.04", "dB", "model, extracted core", "model, clean-clone CI run of 16bb04b, 2026-12-24"
   "nf_dsb_stretch", "DSB noise figure, stretch, referred as above", "at most 5", "6.58", "7.02", "7.51", "6.04", "dB", "model, extracted core", "model, clean-clone CI run of 16bb04b, 2026-12-24, missed"
   "iip3", "IIP3, code 15, tones 4.125 MHz apart at -35 dBm, in-phase sum", "at least -15", "-13.10", "-14.06", "-12.49", "-12.50", "dBm", "model, extracted core", "model, clean-clone CI run of 16bb04b, 2026-12-24"
   "iip3_stretch", "IIP3, stretch", "at least -10", "-13.10", "-14.06", "-12.49", "-12.50", "dBm", "model, extracted core", "model, clean-clone CI run of 16bb04b, 2026-12-24, missed"
   "", "IIP3 of the whole receiver at -35 dBm a tone", "", "-11.95", "-12.96", "-11.25", "-11.50", "dBm", "extracted core", "two_tone, make two-tone-record, 2026-12-24"
   "", "IIP3 of the whole receiver at -45 dBm a tone", "", "-12.07", "-13.25", "-11.52", "-11.59", "dBm", "extracted core", "two_tone, make two-tone-record, 2026-12-24"
   "model_agreement", "Model against transistors, conversion gain at codes 0 and 15, worst", "at most 1", "0.34", "0.44", "0.24", "0.35", "dB", "model against the receiver, extracted core", "model, clean-clone CI run of 16bb04b, 2026-12-24"
   "stability", "Phase margin, worst negative-feedback loop, header loops included", "at least 45", "65.72", "64.46", "72.58", "56.62", "deg", "extracted core", "stability, clean-clone CI run of 16bb04b, 2026-12-24"
   "startup", "Bias start-up after a supply ramp, worst time to 5 %. Bias block alone. The header loops settle later, and the time from power-up until the gain is final is not measured, so a gain measurement, the production sweep included, must wait for them", "at most 10", "0.02", "0.19", "0.10", "0", "us", "schematic (bias)", "startup, clean-clone CI run of 16bb04b, 2026-12-24"
   "sequencer_bench", "Sequencer against its reference model, failed checks", "0", "0", "", "", "", "", "RTL", "sequencer, clean-clone CI run of 16bb04b, 2026-12-24"
   "sequencer_reset", "Sequencer outputs unknown after reset", "0", "0", "", "", "", "", "RTL", "sequencer, clean-clone CI run of 16bb04b, 2026-12-24"
   "flow_setup, flow_hold", "Worst setup and hold slack after routing, 5 % derate", "at least 0", "7.85, 0.17", "", "", "", "ns", "routed sequencer", "flow, clean-clone CI run of 16bb04b, 2026-12-24"
   "flow_route", "Violations after detailed routing", "0", "0", "", "", "", "", "routed sequencer", "flow, clean-clone CI run of 16bb04b, 2026-12-24"

Every row is met at every corner. The thinnest margins are the power at tt (0.37 mW), nf_dsb at
ss_hot (0.49 dB) and the iip3 at ss_cold (0.94 dB). Both stretch rows are missed at every corner. The sequencer and flow rows run at one
corner, because the RTL has no process corner and the flow times its own slow and fast corners.

The model's iip3 reads 0.78 to 1.26 dB below the whole receiver's at -35 dBm a tone over the four
corners and five crossings, with or without the stages' phases, so it is a bound. Between -45 and -35
dBm a tone the receiver's IM3 products rise by 2.92 to 3.13 dB per dB and its tones by 0.99 dB per dB,
so both levels lie in the third-order region (``make two-tone-record``, 2026-12-24).

The crossings of the specified ranges that the corners leave out are signed off in
``signoff/squall_rx_crossings.toml`` for the gain, the steps, the match, psrr at ss_rc_low and the
model's nf_dsb and iip3. The whole-receiver two-tone runs there in ``make two-tone-record``.

.. csv-table::
   :header: "Row", "Limit", "ff_hot_low", "ff_hot_high", "ff_hot_low_rc_high", "ss_rc_low", "ff_rc_high", "Unit", "Run"
   :widths: 12 9 8 8 8 8 8 5 24

   "cg_code15", "15 to 22", "17.83", "18.56", "18.55", "17.59", "18.36", "dB", "rx_tran, clean-clone CI run of 16bb04b, 2026-12-24"
   "gain_range", "at least 15", "18.21", "19.64", "18.23", "17.29", "20.70", "dB", "gain_steps, clean-clone CI run of 16bb04b, 2026-12-24"
   "gain_step_min", "at least 0.2", "1.02", "0.83", "0.85", "0.97", "0.69", "dB", "gain_steps, clean-clone CI run of 16bb04b, 2026-12-24"
   "s11", "at most -8", "-10.93", "-10.75", "-11.12", "-13.43", "-12.38", "dB", "s11, clean-clone CI run of 16bb04b, 2026-12-24"
   "psrr", "at least 30", "", "", "", "57.41", "", "dB", "psrr, worst of 10 samples, clean-clone CI run of 16bb04b, 2026-12-24, ss_rc_low only"
   "nf_dsb", "at most 8", "7.16", "6.79", "7.86", "6.25", "6.66", "dB", "model, clean-clone CI run of 16bb04b, 2026-12-24"
   "iip3", "at least -15", "-10.82", "-10.99", "-12.15", "-12.44", "-14.04", "dBm", "model, clean-clone CI run of 16bb04b, 2026-12-24"
   "", "IIP3 of the whole receiver at -35 dBm a tone", "-9.90", "-10.03", "-10.89", "-11.33", "-12.88", "dBm", "two_tone, make two-tone-record, 2026-12-24"
   "", "Supply power, code 15", "35.14", "47.14", "23.17", "20.08", "19.23", "mW", "rx_tran, clean-clone CI run of 16bb04b, 2026-12-24"

Every row of the crossings configuration holds. The thinnest margins are nf_dsb at
ff_hot_low_rc_high, 0.14 dB under 8 dB, and the iip3 at ff_rc_high, 0.96 dB above -15 dBm. The bias
tilt that holds the noise figure at 85 C roughly doubles the current of LNTA stage 1 and the
transconductor with fast devices there, so the supply power reaches 47.14 mW at ff_hot_high, where the
specification sets no power limit. A supply must be sized for it.

Typical characteristics
-----------------------

The plots below are made by ``make plots``, which runs the benches of ``benches/plots.toml`` in
build/plots and draws them with ``tools/plots.py``. Every one is of the committed core, extracted in the
merged view, with the DAC, the LO buffer, the header loops and the bias as schematics, and the figures
quoted with them come from its run of 2026-12-24 on the committed design.

.. image:: plot_gain_code.png
   :width: 100%

The conversion gain is plotted at tt and at the corners of the lowest and highest code 15 gain. Code 15
is the rx_tran transient in conversion at each corner, and every other code is stepped down from it by
the small-signal steps of gain_steps. The middle codes therefore read up to 0.64 dB low against a
transient at each code (at ff_cold, and under 0.4 dB at tt and ss_hot), while the range agrees within
0.11 dB (``make conversion-steps``, extracted core, 2026-12-24). The cause lies in the
quad and is described in Design notes, Gain steps in conversion.

.. csv-table::
   :header: "Figure", "tt", "ff_cold", "ss_hot", "Unit"

   "Conversion gain, code 0", "-0.02", "-2.90", "2.77", "dB"
   "Conversion gain, code 15", "19.28", "17.73", "19.68", "dB"
   "Range, code 0 to 15", "19.30", "20.63", "16.92", "dB"

.. image:: plot_s11.png
   :width: 100%

S11 at tt is swept from 2.30 to 2.60 GHz in 5 MHz steps at codes 0 and 15, which differ by less than
0.05 dB. The worst point from 2.40 to 2.48 GHz lies at the band edge, 2.48 GHz, with -12.55 dB at
code 0 and -12.58 dB at code 15.

.. image:: plot_two_tone.png
   :width: 100%

The two-tone plot is the whole receiver at code 15 and tt, with two tones at 2413.125 and 2417.25 MHz
against an LO at 2400.75 MHz, from -50 to -25 dBm a tone. The IF tone is the mean of the two tones, and
IM3 is the larger of the two products. Lines of slope 1 and 3 are fitted at -35 dBm a tone and below,
where the tone still rises within 0.1 dB of 1:1, and cross at the intercept.

.. csv-table::
   :header: "Figure", "Value", "Unit"

   "IIP3 from the fitted lines", "-12.07", "dBm"
   "OIP3 from the fitted lines, differential peak", "-3.18", "dBV"
   "Free slope of the IF tone, -50 to -35 dBm", "0.99", ""
   "Free slope of IM3, -50 to -35 dBm", "2.96", ""
   "IIP3 of the two_tone bench at each level, -50 to -35 dBm", "-12.24 to -11.95", "dBm"
   "IIP3 of the two_tone bench at -30 and -25 dBm", "-11.70, -11.05", "dBm"

The fitted intercept with the extracted core reads 0.87 dB above the schematic figure of the two_tone
block bench at -35 dBm a tone, -12.94 dBm (two_tone, tt, schematic, 2026-12-24). Neither is the gating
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
constant of at most 93.4 ns (ss_cold), and every code lies within 0.0019 dB of its final gain at its
strobe, the worst being code 8 at ff_cold (test_sweep, four corners, committed core extracted in the
merged view, 2026-12-24). DWELL and SETTLE are parameters of the RTL.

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
