# Kawfold

Kawfold is a 6-bit, 100 MS/s folding and interpolating ADC for the 1.8 V domain of SKY130. Four folders with a folding factor of 4 and a resistive interpolation ring by 4 give sixteen fold signals, which sixteen zero-crossing detectors turn into a cyclic thermometer code. Three coarse comparators give the two coarse bits. After every reset the detectors short their inputs and trim their own offsets with a 4-bit gate-capacitor trim, under a start-up search in the logic. The full scale is 0.8 V differential (12.5 mV a code) about a 1.0 V common mode, set by VREF = 0.625 V through a ratio of identical resistors.

```
             +--------+   taps P0..P25    +---------------------+  S0..S15   +-----------------+  FINE[15:0]
  INP ------>| string |------------------>|  core               |----------->| 16 detectors    |-------------+
             +--------+                   |  folders F0..F3     |            | (self-trimming) |             |
             +--------+   taps N0..N25    |  interpolation ring |   VCMD     +-----------------+             v
  INN ------>| string |------------------>|  cmref              |-------------------^     ^ TRIM, CAL  +----------------+
             +--------+                   +---------------------+                         +------------| kawfold_logic  |--> code[5:0]
                 ^ PS, NS                        P16/N8, P12/N12, P8/N16                               | encoder and    |--> valid
  VREF -->[ refgen ]                             +--------------+   +---------------+  COARSE[2:0]     | calibration    |--> cal_done
  IBIAS ->[ bias ]--> NB (every tail)            | 3 coarse     |-->| 3 comparators |----------------->|                |--> cal_fault
  CLK --->[ clock ]--> CLKL (latches), CLKD (logic)  | stages   |   +---------------+                  +----------------+
                                                 +--------------+
```

## Results

Every figure below comes from the schematic (no block is drawn yet), in the run of `signoff run signoff/kawfold.toml` that `.ci/run` made on a clean clone, pinned to two cores, at the corner named. That run of `.ci/run` took 1131 s (18.9 minutes). The previous landing's CI run took 6373 s and failed, and the same code took 3011 s in a clean clone pinned to two cores here, which scales to about 40 minutes in CI for this code (an estimate from the ratio of the two runs, not a measurement). The model and the layout are not built yet, so no figure comes from them.

| Row | Limit | Result | Where |
|---|---|---|---|
| conversion_typical: ramp samples more than 1 LSB off | 0 | 0 of 128 | tt |
| conversion | 0 | 0 at every corner | tt, ss_cold, ss_hot, ff_hot |
| missing_codes on the 128-sample ramp | 0 | 0 at every corner | tt, ss_cold, ss_hot, ff_hot |
| calibration_time after reset release | 800 ns at most | 260.55 to 260.75 ns | tt, ss_cold, ss_hot, ff_hot |
| power at 100 MS/s (VDD, VREF and IBIAS) | 6 mW at most | 4.08 mW | tt |
| residual_offset at the detector input | within 3 mV | -1.77 to +1.73 mV | 8 samples at each corner |
| pretrim_offset (printed only) | none | -6.25 to +6.25 mV | 8 samples at each corner |
| dnl from the core's crossings and the residuals | within 0.5 LSB | -0.452 to +0.555 LSB, unmet at ff_hot (sample 1); -0.278 to +0.355 LSB at the other corners | 8 samples at each corner |
| bandwidth of folders and ring at transitions 2, 34 and 62 | 200 MHz at least | 92.4 MHz (ss_cold), 79.2 MHz (ss_hot), both at transitions 2 and 62, unmet | ss_cold, ss_hot |
| refgen_stability, phase margin of the reference loop | 60 degrees at least | 75.8 to 80.7 degrees | tt, ss_cold, ss_hot, ff_hot |
| capture_setup, FINE and COARSE steady before the falling CLKD edge (project row) | 1 ns at least | 3.13 to 3.42 ns | tt, ss_cold, ss_hot, ff_hot |
| capture_hold, FINE and COARSE steady after the falling CLKD edge (project row) | 1 ns at least | 5.33 to 5.54 ns | tt, ss_cold, ss_hot, ff_hot |
| sndr, sndr_45mhz, model_agreement | | not run, the model is not built | |
| logic_bench, logic_reset, logic slack and routing | | not run, not built | |

The power row counts the transistors only. The logic runs in d_cosim and draws no current, so its share (about 0.5 mW by the plan's budget) will come from the flow's power report. The budgets of the plan that are not rows of the specification were measured on the schematic of each block alone, in design runs whose benches the project does not keep. The detector's trim step is 1.53 mV at tt but 0.67 mV at ss_cold and about 2.9 to 3.2 mV at ff_hot, against 1.2 to 2.0 mV, and its pre-trim sigma is 2.4 mV against 2 mV. The fold's tanh is 8.5 LSB wide at ss_hot against 7 LSB, and the fold slope at the detector inputs is 0.61 V/V at ff_hot against 0.8 V/V (from the static bench's crossings). Each is described in `doc/design_notes.rst`.

The rows that are not met yet, and the parts of the specification that are not built yet, are listed in `signoff/pending` with their reasons and best figures.

## Commands

The main job simulates the whole converter at the typical corner and prints its codes and figures:

    make converter

The tests run the measurement code's own tests and then `signoff run` on every configuration in `signoff/`:

    make test

`make static`, `make folder_ac` and `make refgen_loop` run one bench at one corner (`CORNER=ss_hot`, for example). `make logic-test` runs the logic's Icarus testbench.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which judges every row of the specification from the project's own benches. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. Besides it, the benches need ngspice 45 with its d_cosim code model, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, and Python with NumPy, SciPy and pytest (`.ci/run` installs the last two from PyPI).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block; `fine.sp` is the bank of sixteen detectors with their trim wiring, `kawfold.sp` the analog top |
| benches/ | ngspice decks, the static bench's script and the logic's co-simulation bridges |
| rtl/, tb/ | SystemVerilog logic and its Icarus testbench |
| kawfold/ | Python measurement code |
| signoff/ | the sign-off configuration, the copied limits file and the pending list |
| tests/ | pytest tests and their cases |
| doc/ | design review and design notes |
