# borquad

borquad is a 50 to 100 MHz OTA-C quadrature sine oscillator hard macro in
SKY130, made for a duty-cycled soil-impedance sensor whose auto-nulling
bridge needs two tunable sine phases within 3 degrees of quadrature. Two
integrators (OTA1 into C1, OTA2 into C2) close the loop. Their output
currents are copied in both signs into a four-phase MAX detector, and a
current-mode PI AGC sets the bias of the damping OTAs OTA3 and OTA4 so
that the average of the four-phase maximum equals Ib/5, which puts the
peak output current at 0.222 Ib whatever the frequency. The frequency is
gm/C of OTA1 and OTA2, set by the bias input Ib (20 to 80 uA) and trimmed
by a 6-bit segmented current DAC. A wake-up sequencer enables the bias,
releases the core and the AGC together and asserts ready.

```
 ib ──► bias ──┬── vcn vcp vref ──────────────────────────► every block
               ├── iref ──► trimdac ◄── trim[5:0]
               │              └── vtail ──► OTA1, OTA2 tails
               ├── iagc (Ib/5) ──► agc ◄── imax, imaxm ◄── maxdet ◄── 4 copies
               └── imx, ibuf                 └── vdamp ──► OTA3, OTA4 tails
  core: OTA1 (v2 → o1), OTA2 (−v1 → o2), o1 strapped to v1, o2 to v2,
        OTA3 on v1, OTA4 on v2, C1, C2
  v1, v2 ──► obuf ──► out_i, out_q
  clk, rst_n, en ──► seq ──► bias_en, run, ready
```

## Results

Every bench that holds the core simulates the drawn core's extraction;
the other blocks are their schematics. The amplitude loop regulates at
every sign-off corner and Ib that the wake, step and tune benches name:
the settled peak output current is 1.05 to 1.12 of 0.222 Ib at the
untrimmed code and 1.04 to 1.11 at the code that the production trim
finds at each corner, the amplitude settles within 0.76 us of en and
before ready, and an Ib step settles within 0.40 us with at most 0.26%
overshoot. The trimmed frequency covers 50 to 100 MHz at every sign-off
corner and at ss, 1.62 V, 85 C, and the trim DAC (also over 16 mismatch
samples), power, power-down and sequencer rows are met. At ss, 1.62 V,
85 C the peak output current at the trimmed code is above 1.15 at 20 and
60 uA (1.20 and 1.18). Open: quadrature over mismatch (3.15 and 3.27
degrees in 11 samples, 5 samples off frequency), the detector rows, the
OTA excess phase, the hold offset and the model. The figures below come
from one run of .ci/run on a clean clone (`make check`, 8 cores) of the
design at commit "Drawn core in the sign-off: extracted core in every
bench, damping range and trim centring mended". Every open row is listed
with its reason in signoff/pending.

| Row | Limit | Worst figure | Where | Margin | Status |
|---|---|---|---|---|---|
| function_tt, peak current at ready over 0.222 Ib | 0.85 to 1.15 | 1.108 | tt | 0.042 | met |
| function | 0.85 to 1.15 | 1.108 | tt (1.090 to 1.108 over the corners) | 0.042 | met |
| ipk, settled peak over 0.222 Ib | 0.85 to 1.15 | 1.118 | tt 20 uA | 0.032 | met |
| freq_low, trimmed at 20 uA | at most 50 MHz | 39.3 MHz | ff_hot | 10.7 MHz | met |
| freq_high, trimmed at 80 uA | at least 100 MHz | 120.7 MHz | ss_cold | 20.7 MHz | met |
| freq_untrimmed (reported) | | +6.3% | ff_hot | | |
| quad_50, 16 samples | at most 3 deg | 3.15 deg; 5 samples without a figure | tt sample 8 | -0.15 deg | open |
| quad_100, 16 samples | at most 3 deg | 3.27 deg; the same 5 samples | tt sample 8 | -0.27 deg | open |
| wake_amp | at most 2 us | 0.76 us | ss_cold 20 uA | 1.24 us | met |
| wake_freq | at most 2 us | 0.84 us | ss_cold 80 uA | 1.16 us | met |
| agc_settle | at most 2 us | 0.40 us | ss_cold 20 uA | 1.60 us | met |
| agc_overshoot | at most 30% | 0.26% | ss_cold 40 uA | 29.7% | met |
| dac_span_up | at least 30% | 36.2% | ss_cold 80 uA | 6.2% | met |
| dac_span_down | at least 30% | 35.8% | ss_cold 80 uA | 5.8% | met |
| dac_step | at most 2% | 1.68% | ff_hot 20 uA | 0.32% | met |
| dac_monotonic | at least 0% | 0.63% | ss_cold 80 uA | 0.63% | met |
| dac_step_mc, 16 samples | at most 2% | 1.73% | tt 20 uA sample 7 | 0.27% | met |
| dac_monotonic_mc, 16 samples | at least 0% | 0.42% | tt 20 uA sample 7 | 0.42% | met |
| power at 100 MHz | at most 3.5 mW | 2.09 mW | tt, 58.3 uA | 1.41 mW | met |
| pdn, clock running, Ib applied | at most 2 uA | 0.39 uA, without the junction leakage of the kit's logic cells, whose library netlists carry no junction areas | ff_hot | 1.61 uA | met |
| seq_bench, seq_reset | 0 | 0, 0 | Icarus | | met |
| seq_setup, slow and fast with 5% derate | at least 0 ns | 77.9 ns | OpenROAD flow | 77.9 ns | met |
| seq_hold, slow and fast with 5% derate | at least 0 ns | 0.20 ns | OpenROAD flow | 0.20 ns | met |
| seq_route | 0 violations | 0 | OpenROAD flow | | met |
| model_freq, thd | | not built | | | open |
| ready_time (project) | at most 2 us | 1.73 us | ss_cold 20 uA | 0.27 us | met |
| ready_after_settling (project) | at least 0 us | 0.89 us | ss_cold 80 uA | 0.89 us | met |
| ipk_trimmed_low, _mid, _high (project) | 0.85 to 1.15 | 1.105, 1.110, 1.106 | tt | 0.040 | met |
| hot_low_freq_high (project) | at least 100 MHz | 119.9 MHz | ss, 1.62 V, 85 C, code 50 | 19.9 MHz | met |
| hot_low_ipk_high (project) | 0.85 to 1.15 | 1.134 | ss, 1.62 V, 85 C | 0.016 | met |
| hot_low_ipk_low (project) | 0.85 to 1.15 | 1.204 | ss, 1.62 V, 85 C | -0.054 | open |
| hot_low_ipk_mid (project) | 0.85 to 1.15 | 1.177 | ss, 1.62 V, 85 C | -0.027 | open |
| maxdet_mean (project) | 0.95 to 1.05 | 0.866 at 20 uA, 100 MHz; 1.067 at 80 uA, 50 MHz | ff_hot, tt | | open |
| maxdet_zero (project) | at most 0.02 Ib | 0.040 Ib | ff_hot | -0.020 Ib | open |
| bias_settle (project) | at most 0.39 us | 0.31 us | ss_cold | 0.08 us | met |
| bias_ringing (project) | at most 20% | 7.3% | ss_cold | 12.7% | met |
| ota_copy_dc (project) | at most 1% of Ib | 0.82% | ff_hot 20 uA | 0.18% | met |
| ota_copy_peak (project) | at most 2% | 1.18% | ss_cold 80 uA | 0.82% | met |
| ota_excess_phase (project) | 3 to 8 deg | 13.9 deg | ss_cold 80 uA | -5.9 deg | open |
| hold_offset (project, core) | -60 to -5 mV | +3.5 mV | ss_cold 80 uA | -8.5 mV | open |
| core_area (project, core) | at most 20,000 um2 | 19,057 um2 | drawn core | 943 um2 | met |

The ota, maxdet, dac and startup benches drive ota_main or the detector
alone and do not hold the core, so they run schematics. The drawn core
passes the sign-off's drc and lvs, and the planted faults ib_switch_on
(pdn), seq_clear_on_clock (seq_bench) and c2_unit_as_c1 (lvs of
signoff/core.toml) each fail their check in the same run. The block
benches and the wake and tune benches were also run at the corner
crossings, outside CI, before the drawn core was simulated
(the document Corner crossings).

## Use

    make sim           # wake-up from power-down at the typical corner
    make check         # build, tests, sign-off of every configuration, open items
    make crossings     # block and wake benches at the corner crossings, outside CI
    make layout        # drawn core into build/layout, with its LVS schematic
    make layout-png    # picture of the drawn core, doc/core_layout.png

`make` builds every view into build/: the xschem netlists of the leaf
blocks, the drawn core, the synthesised sequencer, its Icarus image for
ngspice's d_cosim and its transistor-level netlist. `make check` needs the sign-off command
`signoff`, which is installed on the design machines and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which `make check` prints.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, xschem, Yosys, OpenROAD,
Tcl 8.6 with tcllib, Magic for drawing the core, and the sky130A kit
under $PDK_ROOT. The sign-off command runs Magic, KLayout and netgen for
the drawn core's DRC, LVS and extraction. .ci/run installs the Debian packages that
the checks use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: ota_main, ota_damp, maxdet, agc, bias, trimdac, obuf; all but maxdet are written by Tcl scripts (`make schematics`) |
| spice/ | core, borquad_analog, borquad and the sequencer shell |
| rtl/ | wake-up sequencer in SystemVerilog |
| flow/ | synthesis, netlist and OpenROAD flow scripts of the sequencer, its constraints |
| layout/ | Magic script of the drawn core and its picture |
| benches/ | ngspice decks, their Tcl post scripts, the trim search |
| signoff/ | sign-off configurations (macro, drawn core, ss at 1.62 V and 85 C), the blocks and trim search that two of them share, locked limits, open items, the crossings configuration |
| doc/ | datasheet, design review record, design failures, attempts on open rows, corner crossings, CI budget, drawn core |
| tests/ | tcltest tests, their cases and the planted faults |
