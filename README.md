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

The first cut oscillates and is regulated at the typical corner, but its
MAX detector reads differently at the other corners, so most rows are
still open. The figures below come from the sign-off run of the first cut
(`make check` on a clean clone, 8 cores), on the schematic netlists.
Every open row is listed with its reason in signoff/pending.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, peak current at ready over 0.222 Ib | 0.85 to 1.15 | 1.05 | tt | met |
| function | 0.85 to 1.15 | 1.80; no oscillation at ff_hot | ss_cold | open |
| ipk, settled peak current over 0.222 Ib | 0.85 to 1.15 | 0.73 at tt 20 uA, 1.83 at ss_cold 80 uA | | open |
| freq_low, trimmed at 20 uA | at most 50 MHz | 40.1 MHz; no figure at ff_hot | ss_cold | open |
| freq_high, trimmed at 80 uA | at least 100 MHz | 107 MHz; no figure at ff_hot | ss_cold | open |
| freq_untrimmed (reported) | | -12.1% | ss_cold | |
| quad_50, quad_100, 16 samples | at most 3 deg | 9 samples stop at 50 MHz; 16.5 deg | tt | open |
| wake_amp | at most 2 us | 1.88 us | tt 80 uA | open |
| wake_freq | at most 2 us | 2.09 us | ss_cold 80 uA | open |
| agc_settle | at most 2 us | 1.01 us | tt 40 uA | open |
| agc_overshoot | at most 30% | 47.6% | tt 40 uA | open |
| dac_span_up | at least 30% | 12.2% | ss_cold 80 uA | open |
| dac_span_down | at least 30% | 33.4% | ss_cold 80 uA | met |
| dac_step | at most 2% | 1.61% | ff_hot 20 uA | met |
| dac_monotonic | at least 0% | -0.31% | ss_cold 80 uA | open |
| dac_step_mc, 16 samples | at most 2% | 1.75% | tt 20 uA | met |
| dac_monotonic_mc, 16 samples | at least 0% | 0.15% | tt 20 uA | met |
| power at 100 MHz | at most 3.5 mW | 2.09 mW | tt | met |
| pdn, clock running, Ib applied | at most 2 uA | 0.36 uA | ff_hot | met |
| seq_bench, seq_reset | 0 | 0, 0 | Icarus | met |
| model_freq, seq_setup, seq_hold, seq_route | | not built | | open |

## Use

    make sim      # wake-up from power-down at the typical corner
    make check    # build, tests, sign-off, open items

`make` builds every view into build/: the xschem netlists of the leaf
blocks, the synthesised sequencer, its Icarus image for ngspice's d_cosim
and its transistor-level netlist. `make check` needs the sign-off command
`signoff`, which is installed on the design machines and is not part of
this repository. Its last line is the verdict, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, which `make check` prints.

## Tools

ngspice 45 with d_cosim and Icarus Verilog, xschem, Yosys, OpenROAD,
Tcl 8.6 with tcllib, and the sky130A kit under $PDK_ROOT. .ci/run
installs the Debian packages that the checks use and runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: ota_main, ota_damp, maxdet, agc, bias, trimdac, obuf; ota_main and trimdac are written by their Tcl scripts (`make schematics`) |
| spice/ | core, borquad_analog, borquad and the sequencer shell |
| rtl/ | wake-up sequencer in SystemVerilog |
| flow/ | synthesis and netlist scripts of the sequencer |
| benches/ | ngspice decks, their Tcl post scripts, the trim search |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | datasheet, design review record, design failures, CI budget |
| tests/ | tcltest tests, their cases and the planted faults |
