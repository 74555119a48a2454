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

RESULTS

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
| xschem/ | leaf schematics: ota_main, ota_damp, maxdet, agc, bias, trimdac, obuf |
| spice/ | core, borquad_analog, borquad and the sequencer shell |
| rtl/ | wake-up sequencer in SystemVerilog |
| flow/ | synthesis and netlist scripts of the sequencer |
| benches/ | ngspice decks, their Tcl post scripts, the trim search |
| signoff/ | sign-off configuration, locked limits, open items |
| doc/ | design review record, design failures, CI budget |
| tests/ | tcltest tests, their cases and the planted faults |
