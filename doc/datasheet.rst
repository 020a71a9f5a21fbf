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

                  external     |                      rf_core (drawn)
   50 ohm --- lattice balun ---+- rf_p - LNTA 1 - LNTA 2 - Gm -+- quad - loads -+- if_p -- 2 pF, 10 kohm
   source     1:4, Q 10        +- rf_n - LNTA 1 - LNTA 2 - Gm -+- quad - loads -+- if_n
                                                               |    ^ gates
                                            triode shunt ------+    |
                                                 ^ gate             |
   gain3..gain0 -- dac (string, replica, tree, RC filter)     lo_buffer (CML) -- lo_p, lo_n
        ^
   sequencer (clk, test_en, code_in)     bias (constant gm, start-up) -- references to every block

The LNTA is two current-reuse inverter stages a side with resistive shunt feedback. The inverter
transconductor (Gm) is AC-coupled into the common sources of a double-balanced quad with res_high_po
loads. A triode NMOS across the two Gm outputs diverts signal current away from the quad, so the gain
falls as its gate rises. The DAC drives that gate from a res_high_po string fed by the constant-gm bias
current and hung from a replica of the triode, so the gain steps are set by ratios of poly resistors.
The design is described in Architecture.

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
     - Differential IF, common mode about 0.36 V below vdd at tt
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
model. The extracted core is rf_core extracted with capacitance only, while the DAC, the LO buffer and
the bias stay schematics. A row with no figure says why in its run column. The rows marked as
estimates gate nothing and stand in for the model rows until the model has a recorded run.

.. csv-table::
   :header: "Row", "Parameter", "Limit", "tt", "ss_cold", "ss_hot", "ff_cold", "Unit", "Source", "Run"
   :widths: 10 20 7 6 6 6 6 5 12 22

   "cg_code15_tt, cg_code15", "Conversion gain, code 15, 2.41 GHz to 10 MHz", "15 to 22", "19.41", "16.95", "17.35", "19.68", "dB", "extracted core", "rx_tran, signoff run of 2026-12-23"
   "", "Conversion gain, code 15, schematic", "", "21.16", "19.21", "19.59", "21.08", "dB", "schematic", "rx_tran, signoff sim --schematic of 2026-12-23"
   "power", "Supply power, code 15, 1.8 V", "at most 25", "21.06", "", "", "", "mW", "extracted core", "rx_tran, signoff run of 2026-12-23"
   "gain_range", "Gain range, code 0 to 15, small-signal", "at least 15", "20.41", "18.78", "19.08", "21.36", "dB", "extracted core", "gain_steps, signoff run of 2026-12-23"
   "gain_step_min", "Smallest step between adjacent codes, rising", "at least 0.2", "1.21", "1.10", "1.13", "0.83", "dB", "extracted core", "gain_steps, signoff run of 2026-12-23"
   "", "Gain range in conversion, code 0 to 15", "", "20.38", "18.60", "18.99", "21.39", "dB", "extracted core", "rx_tran at each code, make conversion-steps of 2026-12-23"
   "s11", "S11, 2.40 to 2.48 GHz, codes 0 and 15, worst", "at most -8", "-14.59", "-15.74", "-13.71", "-12.84", "dB", "extracted core", "s11, signoff run of 2026-12-23"
   "s11_core", "S11 of the drawn core alone through the balun", "at most -8", "-16.28", "-18.23", "-14.78", "-14.87", "dB", "extracted core", "core_s11, signoff run of the rf_core configuration of 2026-12-23"
   "psrr", "Supply rejection at 1 and 10 MHz to the differential IF, worst of 10 samples and both quad states", "at least 30", "58.41", "53.22", "56.37", "60.39", "dB", "extracted core, mismatch", "psrr, signoff run of 2026-12-23"
   "if_offset", "IF DC offset before trim, sigma of 10 samples", "no limit", "2.12", "", "", "", "mV", "extracted core, mismatch", "offset, signoff run of 2026-12-23"
   "nf_dsb", "DSB noise figure, code 15, 10 MHz IF, estimate from .noise", "at most 8", "7.14", "9.08", "9.25", "6.29", "dB", "model, extracted core", "model, signoff run of 2026-12-23; missed at ss_cold and ss_hot, pending"
   "nf_dsb_stretch", "DSB noise figure, stretch", "at most 5", "7.14", "9.08", "9.25", "6.29", "dB", "model, extracted core", "model, signoff run of 2026-12-23; missed"
   "", "DSB noise figure, estimate from .noise, schematic", "", "", "", "8.07", "", "dB", "model, schematic before the quad dummies moved to vss", "model, signoff sim --schematic of 2026-12-23"
   "iip3", "IIP3, code 15, tones 4.125 MHz apart at -35 dBm", "at least -15", "-13.08", "-13.85", "-11.63", "-12.86", "dBm", "model, extracted core", "model, signoff run of 2026-12-23"
   "iip3_stretch", "IIP3, stretch", "at least -10", "-13.08", "-13.85", "-11.63", "-12.86", "dBm", "model, extracted core", "model, signoff run of 2026-12-23; missed"
   "", "IIP3 of the whole receiver at -35 dBm a tone", "", "-12.11", "-13.05", "-10.88", "-11.91", "dBm", "extracted core", "two_tone, make two-tone-record of 2026-12-23"
   "", "IIP3 of the whole receiver at -45 dBm a tone", "", "-12.20", "-13.34", "-10.96", "-12.00", "dBm", "extracted core", "two_tone, make two-tone-record of 2026-12-23"
   "", "IIP3 from the fitted 1:1 and 3:1 lines", "", "-12.22", "", "", "", "dBm", "extracted core", "two_tone, make plots of 2026-12-23"
   "model_agreement", "Model against transistors, conversion gain at codes 0 and 15, worst", "at most 1", "0.35", "0.51", "0.26", "0.33", "dB", "model against the receiver, extracted core", "model, signoff run of 2026-12-23"
   "stability", "Phase margin, worst negative-feedback loop", "at least 45", "68.19", "57.06", "62.88", "74.06", "deg", "extracted core", "stability, signoff run of 2026-12-23"
   "startup", "Bias start-up after a supply ramp, worst time to 5 %", "at most 10", "0", "0.13", "0.04", "0", "us", "schematic (bias)", "startup, signoff run of 2026-12-23"
   "sequencer_bench", "Sequencer against its reference model, failed checks", "0", "0", "", "", "", "", "RTL", "sequencer, signoff run of 2026-12-23"
   "sequencer_reset", "Sequencer outputs unknown after reset", "0", "0", "", "", "", "", "RTL", "sequencer, signoff run of 2026-12-23"
   "flow_setup, flow_hold", "Worst setup and hold slack after routing, 5 % derate", "at least 0", "7.83, 0.17", "", "", "", "ns", "routed sequencer", "flow, signoff run of 2026-12-23"
   "flow_route", "Violations after detailed routing", "0", "0", "", "", "", "", "routed sequencer", "flow, signoff run of 2026-12-23"

The sequencer and flow rows run at one corner, because the RTL has no process corner and the flow
times its own slow and fast corners. Both stretch rows are missed at every corner, and nf_dsb is
missed at ss_cold and ss_hot, where the drawn core costs about 1.5 dB of noise figure against the
schematic (Design notes, Noise on the drawn core).

At every corner the model's IIP3 reads 0.75 to 0.97 dB below the whole receiver's at -35 dBm a tone,
because the model adds the products of the RF chain and of the quad in phase. A run of the model bench
beside ``make two-tone-record`` (``signoff sim`` at the four corners, committed core, 2026-12-23) reads
the same iip3 as the signoff run.

At the crossings the receiver's gain, steps and match are signed off in a configuration of their own.
The figures below come from its signoff run of 2026-12-23 on the committed core, extracted, which
passed:

.. csv-table::
   :header: "Row", "Limit", "ff_hot_low", "ss_rc_low", "ff_rc_high", "Unit", "Bench"

   "cg_code15", "15 to 22", "16.23", "15.84", "21.54", "dB", "rx_tran"
   "gain_range", "at least 15", "19.92", "19.07", "21.22", "dB", "gain_steps"
   "gain_step_min", "at least 0.2", "1.14", "1.04", "0.72", "dB", "gain_steps"
   "s11", "at most -8", "-12.69", "-16.89", "-13.57", "dB", "s11"

The noise estimate misses the 8 dB of nf_dsb at two crossings. It reads 9.44 dB at ff_hot_low and
8.15 dB at ss_rc_low, against 5.35 dB at ff_rc_high (block bench noise on the schematic, ``make crossings``
of 2026-12-23). Both misses stand open in the pending list (Design notes, Noise at the crossings).

Typical characteristics
-----------------------

The plots below are made by ``make plots``, which runs the benches of ``benches/plots.toml`` in
build/plots and draws them with ``tools/plots.py``. Every one is of the committed core, extracted, with
the DAC, the LO buffer and the bias as schematics, and the figures quoted with them come from the run
of 2026-12-23.

.. image:: plot_gain_code.png
   :width: 100%

The conversion gain is plotted at tt and at the corners of the lowest and highest code 15 gain. Code 15
is the rx_tran transient in conversion at each corner, and every other code is stepped down from it by
the small-signal steps of gain_steps. The middle codes therefore read up to 0.7 dB low against a
transient at each code (0.48 dB at tt, 0.44 dB at ss_cold and 0.70 dB at ff_cold), while the range
agrees within 0.18 dB (``make conversion-steps`` of 2026-12-23, Design notes, Gain steps in conversion).

.. csv-table::
   :header: "Figure", "tt", "ss_cold", "ff_cold", "Unit"

   "Conversion gain, code 0", "-1.00", "-1.83", "-1.68", "dB"
   "Conversion gain, code 15", "19.41", "16.95", "19.68", "dB"
   "Range, code 0 to 15", "20.41", "18.78", "21.36", "dB"

.. image:: plot_s11.png
   :width: 100%

S11 at tt is swept from 2.30 to 2.60 GHz in 5 MHz steps at codes 0 and 15, which differ by less than
0.03 dB. It rises with frequency from -18.1 dB at 2.30 GHz to -12.5 dB at 2.60 GHz. The worst point from
2.40 to 2.48 GHz lies at the band edge, 2.48 GHz, with -14.59 dB at code 0 and -14.61 dB at code 15.

.. image:: plot_two_tone.png
   :width: 100%

The two-tone plot is the whole receiver at code 15 and tt, with two tones at 2413.125 and 2417.25 MHz
against an LO at 2400.75 MHz, from -50 to -25 dBm a tone. The IF tone is the mean of the two tones, and
IM3 is the larger of the two products. Lines of slope 1 and 3 are fitted at -35 dBm a tone and below,
where the tone still rises within 0.1 dB of 1:1, and cross at the intercept.

.. csv-table::
   :header: "Figure", "Value", "Unit"

   "IIP3 from the fitted lines", "-12.22", "dBm"
   "OIP3 from the fitted lines, differential peak", "-3.53", "dBV"
   "Free slope of the IF tone, -50 to -35 dBm", "0.99", ""
   "Free slope of IM3, -50 to -35 dBm", "2.96", ""
   "IIP3 of the two_tone bench at each level, -50 to -35 dBm", "-12.36 to -12.11", "dBm"
   "IIP3 of the two_tone bench at -30 and -25 dBm", "-11.82, -11.08", "dBm"

The fitted intercept with the extracted core reads 0.62 dB above the schematic figure of the two_tone
bench at -35 dBm, -12.84 dBm (``signoff sim`` of benches/records.toml with ``--schematic`` at tt,
2026-12-23). Neither is the gating iip3 figure, which comes from the model.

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
transistors at ss_hot from the sequencer RTL through a whole sweep, and reads a time constant of
94.4 ns and every code within 0.002 dB of its final gain at its strobe (committed core, extracted, run
of 2026-12-23). DWELL and SETTLE are parameters of the RTL.

Layout
------

.. image:: rf_core_layout.png
   :width: 100%

The drawn core rf_core measures about 256 by 87 um (the bounding box of the layout that ``make layout``
builds). It contains every transistor of the LNTA, the transconductor and the quad, with the tails,
references and dummies. The quad is placed in common centroid, with each switch split into two halves
about the differential axis (dummy, sw1, sw3, sw4, sw2, sw2, sw4, sw3, sw1, dummy), and the two halves
of the LNTA and the transconductor are mirrored about the same axis. The picture shows the whole core
above and the quad row enlarged below. It is made by ``make layout-png``.

The MIM capacitors, the feedback resistors, the quad loads and the gain shunt are not drawn. They stay
in the schematic cell rf_passives beside the core, with estimated wire loads on each net that crosses
to it, because the kit's MIM generator stops at 30 um a side. The DAC, the LO buffer, the bias and the
sequencer are not drawn either.

The core has zero DRC errors in KLayout and in Magic, matches its schematic in LVS, and carries
2177 fF of extracted wiring capacitance (extraction of the drawn core after the first noise attempt, 2026-12-23).
