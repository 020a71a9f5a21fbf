# squall-rx

squall-rx is a 2.4 GHz merged LNA-mixer with a 4-bit conversion gain code, built at transistor level in
SKY130 at 1.8 V for the receiver of a wearable patch radio. A differential current-reuse LNTA with
resistive shunt feedback drives an inverter transconductor, which is AC-coupled into the sources of a
double-balanced Gilbert quad with res_high_po loads. A triode NMOS across the transconductor outputs sets
the gain by shunting signal current. Its gate comes from a res_high_po string DAC that is fed from the
constant-gm bias and hangs from a replica of the triode's own source voltage and threshold, so the gain
steps are set by ratios of poly resistors. The PMOS headers of the two LNTA stages and the
transconductor are driven by loops that hold each header at a fixed multiple of its bias current, even in
triode at the slow corners. A CML buffer takes the bench's differential LO sine. The drawn core rf_core
holds the whole signal path from the RF to the IF pins, and only the balun is external.

```
                           :                  rf_core (drawn)                  :
 50 ohm -- lattice balun --+- rf_p - LNTA 1 - LNTA 2 - Gm -+- quad - RL -+- if_p   2 pF, 10 kohm
  source   (external)      +- rf_n - LNTA 1 - LNTA 2 - Gm -+- quad - RL -+- if_n
                           :   three headers               |     ^ gates  :
                           :       ^v   triode shunt ------+     |        :
                           :       ||        ^ gate              |        :
                           :.......||........|...................|........:
                                   ||        |                   |
 header_loops (gates, drains) -----++        |                   lo_p/lo_n - lo_buffer (CML)
                                             |
              gain3..gain0 - dac (string, replica, tree, RC)
                                        bias (constant gm, start-up) - references to every block
```

The design is described in [doc/architecture.rst](doc/architecture.rst), and its pins, operating
conditions, results and production-test timing are gathered in the datasheet
[doc/datasheet.rst](doc/datasheet.rst). The review of its plan is
[doc/design_review.rst](doc/design_review.rst), and the design failures met on the way are in
[doc/design_notes.rst](doc/design_notes.rst). The drawn core is pictured in
[doc/rf_core_layout.png](doc/rf_core_layout.png), the whole core above and the quad row enlarged below.

## Results

The rows below come from the clean-clone CI run of commit 16bb04b on 2026-12-24 (`signoff run` of
`signoff/squall_rx.toml`, `signoff/squall_rx_crossings.toml` and `signoff/rf_core.toml`), on the
present design with the whole signal path drawn in rf_core and extracted (capacitance only, merged
view), and the DAC, LO buffer, header loops and bias as schematics. signoff labels these rows
"schematic" because those cells are, while every transistor bench and the model run with the
extracted rf_core. Mismatch rows use 10 fixed-seed samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| cg_code15_tt, cg_code15 (dB) | 15 to 22 | 19.28 | 18.00 | 19.69 | 17.74 | extracted core, rx_tran |
| power (mW) | at most 25 | 24.63 | | | | extracted core, rx_tran |
| gain_range (dB) | at least 15 | 19.30 | 17.65 | 16.92 | 20.63 | extracted core, gain_steps |
| gain_step_min (dB) | at least 0.2 | 1.21 | 1.06 | 1.01 | 0.79 | extracted core, gain_steps |
| s11 at codes 0 and 15 (dB) | at most -8 | -12.55 | -14.44 | -13.01 | -11.72 | extracted core, s11 |
| s11_core (dB) | at most -8 | -13.95 | -14.70 | -14.29 | -13.12 | extracted core, core_s11 |
| psrr, worst of 10 samples (dB) | at least 30 | 55.62 | 51.47 | 53.85 | 57.99 | extracted core with mismatch, psrr |
| if_offset, sigma of 10 samples (mV) | no limit | 3.20 | | | | extracted core with mismatch, offset |
| stability, worst phase margin (deg) | at least 45 | 65.72 | 64.46 | 72.58 | 56.62 | extracted core, stability (LNTA, Gm self-bias and the three header loops) |
| startup (us) | at most 10 | 0.02 | 0.19 | 0.10 | 0 | schematic (bias), startup |
| nf_dsb (dB) | at most 8 | 6.58 | 7.02 | 7.51 | 6.04 | extracted core, model (estimate from `.noise`, 50 ohm source at 290 K, quad weighted by its gate waveform) |
| iip3 (dBm) | at least -15 | -13.10 | -14.06 | -12.49 | -12.50 | extracted core, model (in-phase sum) |
| model_agreement (dB) | at most 1 | 0.34 | 0.44 | 0.24 | 0.35 | extracted core, model against the receiver at codes 0 and 15 |
| sequencer_bench, failures | 0 | 0 | | | | sequencer RTL in Icarus, sequencer |
| sequencer_reset, unknown outputs | 0 | 0 | | | | sequencer RTL in Icarus, sequencer |
| flow_setup, flow_hold (ns) | at least 0 | 7.85, 0.17 | | | | routed sequencer, worst of slow and fast, flow |
| flow_route, violations | 0 | 0 | | | | routed sequencer, flow |

Every row is met at every corner. The thinnest margins are the power at tt (0.37 mW), nf_dsb at ss_hot
(0.49 dB) and the iip3 at ss_cold (0.94 dB). The sequencer and flow rows run once, because the RTL has
no process corner and the flow times its own slow and fast corners. The stretch rows nf_dsb_stretch
(5 dB) and iip3_stretch (-10 dBm) are printed and missed at every corner.

`signoff/squall_rx_crossings.toml` holds the specification's rows at the crossings of the specified
ranges that the four corners leave out, with the extracted core. In the same CI run it signed off:

| Row | Limit | ff_hot_low | ff_hot_high | ff_hot_low_rc_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| cg_code15 (dB) | 15 to 22 | 17.83 | 18.56 | 18.55 | 17.59 | 18.36 |
| gain_range (dB) | at least 15 | 18.21 | 19.64 | 18.23 | 17.29 | 20.70 |
| gain_step_min (dB) | at least 0.2 | 1.02 | 0.83 | 0.85 | 0.97 | 0.69 |
| s11 (dB) | at most -8 | -10.93 | -10.75 | -11.12 | -13.43 | -12.38 |
| psrr, worst of 10 samples (dB) | at least 30 | | | | 57.41 | |
| nf_dsb (dB) | at most 8 | 7.16 | 6.79 | 7.86 | 6.25 | 6.66 |
| iip3 (dBm) | at least -15 | -10.82 | -10.99 | -12.15 | -12.44 | -14.04 |

The crossings are ff at 85 C with low passives at 1.62 V (ff_hot_low) and 1.98 V (ff_hot_high), ff at
85 C and 1.62 V with high passives (ff_hot_low_rc_high), ss at -20 C and 1.62 V with low passives
(ss_rc_low), and ff at -20 C and 1.98 V with high passives (ff_rc_high). Every row holds there. The
thinnest margin is nf_dsb at ff_hot_low_rc_high, 0.14 dB under 8 dB. The noise figure holds at 85 C
because the bias block tilts the current of LNTA stage 1 and the transconductor with temperature
(Design notes, Noise figure at 85 C). With fast devices at 85 C that tilt roughly doubles their
current, and the supply power reaches 47.14 mW at ff_hot_high (rx_tran in the same run), where the
specification sets no power limit. Each PMOS header of the LNTA and the transconductor is driven by
a loop that holds its current within 0.61 % of its ratio at the four corners and five crossings
(Architecture, Gain, current and noise budget).

The rf_core layout has zero DRC errors in both decks, matches its schematic in LVS
(`signoff run signoff/rf_core.toml` in the same run, SIGNOFF PASS), and the layout fault
body_leg_contacts is caught by LVS. The planted circuit and logic faults are caught: startup_injector_off
(startup), dac_taps_exchanged (gain_step_min), quad_reference_width (iip3, model) and
strobe_one_clock_late (sequencer_bench).

Records outside CI, each on the present design with the committed core extracted (runs of 2026-12-24):

| Condition | Receiver two-tone IIP3 at -35, -45 dBm a tone (dBm) | Model IIP3 in phase, phased (dBm) | Conversion gain range, codes 0 to 15 (dB) |
|---|---|---|---|
| tt | -11.95, -12.07 | -13.10, -13.06 | 19.21 |
| ss_cold | -12.96, -13.25 | -14.06, -14.02 | 17.46 |
| ss_hot | -11.25, -11.52 | -12.49, -12.43 | 16.81 |
| ff_cold | -11.50, -11.59 | -12.50, -12.45 | 20.54 |
| ff_hot_low | -9.90, -9.60 | -10.82, -10.67 | |
| ff_hot_high | -10.03, -9.33 | -10.99, -10.87 | |
| ff_hot_low_rc_high | -10.89, -10.58 | -12.15, -12.05 | |
| ss_rc_low | -11.33, -11.52 | -12.44, -12.37 | |
| ff_rc_high | -12.88, -13.00 | -14.04, -14.00 | |

The two-tone and model columns come from `make two-tone-record`, the range from `make conversion-steps`.
The model's IIP3 reads 0.78 to 1.26 dB below the whole receiver's, with or without the stages' phases,
so the iip3 row keeps the in-phase sum as a bound (Design notes, IIP3 with phases). Every step of the
conversion-steps record rises, the smallest by 0.73 dB at ff_cold. `make test-sweep` runs the sequencer
RTL against the DAC and gain shunt on transistors at the four corners, where every code lies within
0.0019 dB of its final gain at its strobe (filter time constant at most 93.4 ns, at ss_cold). `make
crossings` runs each block's shortest bench and the model bench at the five crossings, and its results
are in the design notes (Crossings).

## Sign-off

The project is signed off by `signoff`, a command installed on the machine, which runs every bench at
the corners of `signoff/squall_rx.limits.toml` and holds each figure to its limit. It is a tool the
project needs. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which holds every row and part of the
specification not met or not built yet, with its reason.

## Use

The kit (`$PDK_ROOT/sky130A`), ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts (`$FLOW_HOME`) and `signoff` come with the machine. On a fresh machine:

```
make sim      # the whole receiver at tt: conversion gain and power
make check    # unit tests, then signoff run on every configuration, then the pending list
```

`make bench B=gain_steps C=ss_cold` runs one bench at one corner, `make block B=lnta_ac` runs a block
bench of `benches/blocks/`, `make taps` regenerates `cells/dac_string.sp`, `make layout` builds
the drawn core under build/, `make layout-png` regenerates its picture `doc/rf_core_layout.png`, and
`make crossings` runs the crossing benches and `make conversion-steps` the gain code by code in
conversion, both outside CI. `make plots` runs the benches of `benches/plots.toml` in build/plots and
regenerates the datasheet's plots under doc/ with `tools/plots.py`, also outside CI. `make two-tone-record`
runs the whole receiver's two-tone at every corner and two levels, and `make test-sweep` the sequencer
against the DAC on transistors at every corner, both outside CI. CI runs `.ci/run`, which installs the
packages and runs `make check`. The fresh-clone run of `.ci/run` with an empty HOME of commit 16bb04b
(2026-12-24) ran alone on 8 cores and ended SIGNOFF PASS on all three configurations with no pending
row. It took 31 min 16 s of wall time and 148 CPU minutes, so it is three times over the 10 minutes
that CI may take on 8 cores, and a 2-core machine, which was not tried, would need well over an hour.
Most of the wall time is `signoff/squall_rx.toml`, whose rows (979 s) and planted faults (876 s) run
one after the other. Every configuration signs off on the merged
extraction view that `make layout` writes, and `make extraction-check` holds it against Magic's
finger-by-finger netlist, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top level `squall_rx.sp` |
| benches/ | Receiver benches, the balun (`parts/balun.sp`) and the block benches (`blocks/`) |
| squall/ | The receiver model, tone extraction, the noise estimate, netlist reading and loop-gain arithmetic for the benches |
| layout/ | The Magic script that draws rf_core |
| rtl/ | The production-test sequencer |
| flow/ | The sequencer's OpenROAD flow script, constraints and report |
| tools/ | The DAC tap generator, the layout picture's and datasheet plots' generators, and the scripts of the records |
| signoff/ | The configuration, the locked limits and the pending list |
| tests/ | Unit tests, their inputs (`cases/`) and planted faults (`faults/`) |
