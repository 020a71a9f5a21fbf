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

The rows below come from the benches of `signoff/squall_rx.toml` and `signoff/rf_core.toml`, each run
with `signoff sim` at the four corners on 2026-12-23 on the committed design, with the drawn rf_core
extracted (capacitance only, merged view) and the DAC, LO buffer and bias as schematics. signoff labels
these rows "schematic" because those three cells are, while every transistor bench and the model run
with the extracted rf_core. The schematic row is `signoff sim ... --schematic` of the same day.
Mismatch rows use 10 fixed-seed samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|---|
| cg_code15_tt, cg_code15 (dB) | 15 to 22 | 19.60 | 17.28 | 17.67 | 19.69 | extracted core, rx_tran |
| same, schematic core (dB) | | 21.32 | 19.51 | 19.87 | 21.05 | schematic, rx_tran |
| power (mW) | at most 25 | 23.51 | | | | extracted core, rx_tran |
| gain_range (dB) | at least 15 | 19.74 | 18.33 | 18.55 | 20.57 | extracted core, gain_steps |
| gain_step_min (dB) | at least 0.2 | 1.20 | 1.08 | 1.11 | 0.76 | extracted core, gain_steps |
| s11 at codes 0 and 15 (dB) | at most -8 | -14.69 | -15.75 | -13.72 | -12.89 | extracted core, s11 |
| s11_core (dB) | at most -8 | -16.39 | -18.30 | -14.78 | -14.96 | extracted core, core_s11 |
| psrr, worst of 10 samples (dB) | at least 30 | 61.29 | 58.02 | 59.80 | 62.62 | extracted core with mismatch, psrr |
| if_offset, sigma of 10 samples (mV) | no limit | 2.55 | 2.60 | 2.74 | 2.44 | extracted core with mismatch, offset |
| stability, worst phase margin (deg) | at least 45 | 77.22 | 65.51 | 71.61 | 82.45 | extracted core, stability |
| startup (us) | at most 10 | 0 | 0.13 | 0.04 | 0 | schematic (bias), startup |
| nf_dsb (dB) | at most 8 | 6.27 | 7.72 | 7.79 | 5.58 | extracted core, model (estimate from `.noise`, quad weighted by its gate waveform) |
| iip3 (dBm) | at least -15 | -13.46 | -13.97 | -11.90 | -13.36 | extracted core, model |
| model_agreement (dB) | at most 1 | 0.40 | 0.53 | 0.31 | 0.39 | extracted core, model against the receiver at codes 0 and 15 |
| sequencer_bench, failures | 0 | 0 | | | | sequencer RTL in Icarus, sequencer |
| sequencer_reset, unknown outputs | 0 | 0 | | | | sequencer RTL in Icarus, sequencer |
| flow_setup, flow_hold (ns) | at least 0 | 7.85, 0.17 | | | | routed sequencer, worst of slow and fast, flow |
| flow_route, violations | 0 | 0 | | | | routed sequencer, flow |

Every row is met at every corner. nf_dsb has 0.21 dB to spare at ss_hot. It was met on the third
recorded attempt, which raised the transconductor's current, together with a correction of the noise
estimate's current division (Design notes, Model). The sequencer and flow rows run once, because the
RTL has no process corner and the flow times its own slow and fast corners. The stretch rows
nf_dsb_stretch (5 dB) and iip3_stretch (-10 dBm) are printed and missed at every corner.

`signoff/squall_rx_crossings.toml` holds the same rows at the crossings of the specified ranges that
the four corners leave out, with the extracted core. Its benches, run with `signoff sim` on the
committed design on 2026-12-23, meet every row:

| Row | Limit | ff, 85 C, 1.62 V, passives low | ss, -20 C, 1.62 V, passives low | ff, -20 C, 1.98 V, passives high |
|---|---|---|---|---|
| cg_code15 (dB) | 15 to 22 | 16.43 | 15.85 | 21.67 |
| gain_range (dB) | at least 15 | 19.11 | 18.67 | 20.47 |
| gain_step_min (dB) | at least 0.2 | 1.05 | 1.03 | 0.66 |
| s11 (dB) | at most -8 | -12.73 | -17.04 | -13.66 |

`make crossings` runs the model bench there too (2026-12-23). It reads nf_dsb 7.06, 7.39 and 5.57 dB
at the three crossings, all within 8 dB, and iip3 -10.72, -12.73 and -15.38 dBm. The -15.38 dBm at ff,
-20 C, 1.98 V with passives high is under the -15 dBm of iip3, while the whole receiver's two-tone
there reads -13.78 dBm at -35 dBm a tone. It stands in `signoff/pending` as crossing_iip3.

The rf_core layout has zero DRC errors, matches its schematic in LVS, and carries 2430 fF of extracted
wiring capacitance (`signoff run signoff/rf_core.toml` of 2026-12-23, SIGNOFF PASS). Every planted fault
is caught: startup_injector_off (startup), dac_taps_exchanged (gain_step_min), quad_reference_width
(iip3, model), strobe_one_clock_late (sequencer_bench) and the layout fault body_leg_contacts (LVS).

Records outside CI, each with the committed core extracted and the DAC, LO buffer and bias as
schematics (runs of 2026-12-23):

| Record | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| whole-receiver two-tone IIP3 at -35 dBm a tone (dBm), `make two-tone-record` | -12.34 | -13.01 | -11.02 | -12.25 |
| same at -45 dBm a tone (dBm) | -12.42 | -13.30 | -11.01 | -12.35 |
| model IIP3 at the same corner (dBm), model bench | -13.46 | -13.97 | -11.90 | -13.36 |
| conversion gain range, codes 0 to 15 (dB), `make conversion-steps` | 19.58 | 18.07 | 18.37 | 20.44 |

The model's IIP3 reads 0.88 to 1.12 dB below the whole receiver's at -35 dBm a tone, because it adds the
RF chain's and the quad's products in phase. The IM3 products rise 2.93 to 3.04 dB per dB between the
two levels. Every run of both records printed its figures (Design notes, Gain steps in conversion).
`make test-sweep` runs the sequencer RTL against the DAC and gain shunt on transistors at the four
corners, where every code lies within 0.0023 dB of its final gain at its strobe (filter time constant
at most 94.8 ns, at ss_hot, run of 2026-12-23). `make crossings` runs each block's shortest bench and the model bench at the three
crossings, and its results are in the design notes (Crossings).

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
packages and runs `make check`. A fresh-clone run with an empty HOME on the third noise attempt
(2026-12-23), with the model bench at half the machine's cores, ended SIGNOFF PASS on all three
configurations and took 10 min 51 s of wall time and 60.6 CPU minutes on 8 cores, so about 30 minutes
of wall time can be expected on 2 cores. The offset bench has since moved from a 10 ps to a 20 ps step,
which runs it in about a third of the time (Design notes, CI time of the third noise attempt). Every configuration signs off on the merged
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
