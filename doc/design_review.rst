Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with small models of the folders and the ring. Each finding below names the case that failed, how serious it was, the fix that the design carries, and the run or test that covers it. Where the covering run gates continuous integration, its row is in ``signoff/kawfold.limits.toml``. A covering part that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pair that compared one input with a static tap saw only half of vd, so its tanh was at least 134 mV of vd wide at 27 C against 200 mV between stages. Neighbouring stages cancelled the fold, transitions 1 to 10 sat 1.2 to 1.4 LSB high and codes 10 to 13 and 50 to 53 went missing at 105 C.
     - serious
     - Each input rides on its own res_high_po string and each pair compares a tap of one string with the mirrored tap of the other, so it sees the whole vd and its gates sit at VCM. refgen forces VREF across a replica string and mirrors its current to the strings.
     - converter bench (conversion, missing_codes) at ss_hot and ff_hot, static bench (dnl) at every corner, refgen_loop (refgen_stability)
   * - 2
     - The end stages of each folder had a neighbour on one side only, which moved transitions 1 to 10 up and 54 to 63 down by 0.5 LSB.
     - serious
     - One dummy stage beyond each end of every folder. F1 and F2 have an even number of stages and a centring current.
     - static bench (dnl) at every corner; model_agreement once the model exists
   * - 3
     - A slope of 0.8 V/V at ff_hot needed up to 1.25 V of load drop at ss_hot, which pushed the fold outputs below the tails of the top stages.
     - serious
     - Whole-vd pairs triple the slope per microampere. VCM is 1.0 V and the load drop is budgeted at 0.45 V at ss_hot.
     - folder_ac (bandwidth) at ss_cold and ss_hot, converter bench at ss_cold
   * - 4
     - Load resistors, switched tails and the overlap of stages were missing from the offset budget, so the worst DNL of 8 samples reached 0.7 to 1.3 LSB.
     - serious
     - Every term is budgeted at 105 C to a crossing sigma of 2 mV of vd.
     - static bench (dnl), 8 samples at every corner
   * - 5
     - A search that froze at the first code that toggled left every residual between 0 and one step, with one sign, so a 2.5 mV step gave 3.1 mV and pushed crossings apart by up to 0.5 LSB.
     - serious
     - A half-unit capacitor is on while CAL is high, so the frozen code is the one nearest balance and the residual lies within half a step either way. The residual is quoted at the detector input.
     - static bench (residual_offset) at every corner; logic bench cases of both signs once built
   * - 6
     - A 4-bit trim with a 1.5 mV step covered only 3.75 sigma, and the step at the preamplifier input spread by up to 1.8 times over corners.
     - serious
     - Pre-trim sigma 2 mV at most, step 1.2 to 2.0 mV at every corner, range at least 4.5 sigma each way.
     - static bench (residual_offset, pretrim_offset) at every corner
   * - 7
     - Stage polarity taken as odd and even within a folder made F3's first stage rise, so S9 to S11 and S13 to S15 never crossed zero and transitions 11 to 13 and 15 to 17 were lost.
     - serious
     - The stage at n = 2 + 4m has the slope sign of (-1)^floor(m/4).
     - converter bench (conversion_typical); static bench checks that every transition has its crossing
   * - 8
     - Continuous integration needed about 290 CPU-minutes, at least 37 minutes on 8 cores.
     - serious
     - The ramp starts at 0.6 us, the static bench calibrates all sixteen detectors in one transient, and every bench has a CPU budget.
     - the run time that ``.ci/run`` prints at every landing
   * - 9
     - IBIAS sunk by the platform into a diode-connected nfet turns every tail off.
     - serious
     - IBIAS is sourced into the pin.
     - every converter row
   * - 10
     - VCMD, the calibration common mode, had no source, while the ring's common mode moves by 0.4 V over corners.
     - minor
     - cmref, a replica folder load in the core, gives VCMD.
     - static bench (residual_offset), measured after CAL falls
   * - 11
     - The logic runs in d_cosim and draws no current, so the power row leaves out about 0.5 mW.
     - minor
     - The power row counts VDD, VREF and IBIAS. The datasheet will add the flow's power report.
     - converter bench (power); the flow bench once built
   * - 12
     - Trims that change on the rising edge kick the latch nodes during a decision.
     - minor
     - Trims change on the falling edge and each step reads its second decision.
     - converter bench (calibration_time); logic bench once built
   * - 13
     - A detector that never toggles and one beyond the code 0 end both ended at code 15, about 30 mV off for the second.
     - minor
     - The logic holds detectors that read 1 at code 0 at code 0, and sets cal_fault for both cases.
     - logic bench once built
   * - 14
     - The drawn core sat only in a configuration of kind models, which runs no DRC, LVS or extraction.
     - minor
     - The core will get its own configuration of kind analog, ``signoff/core.toml``.
     - signoff run on core.toml once the core is drawn
   * - 15
     - Each folder holds more pairs than the four that the specification names.
     - minor
     - Each folder keeps four stages with crossings inside the range. The bracketing and dummy stages lie outside it and are needed by findings 1 and 2.
     - recorded here, and in the datasheet once written

Second review
-------------

A second reading of the plan and the specification raised three more cases, and each held against the plan as written. Each was checked by a short schematic run.

- Capture edge: the RTL already captured FINE and COARSE on the falling edge of CLKD. The converter bench, now timing them, gives 3.0 to 3.4 ns of setup and 5.3 to 5.5 ns of hold at tt, ss_hot and ff_hot.
- String delay: folder_ac at ss_hot gives 79 MHz at transitions 2 and 62 against 117 MHz at transition 34.
- Trim wiring: the static bench at tt, two samples, on a copy with the trim nibbles of detectors 3 and 12 swapped in the detector bank, put those two detectors' residuals at 1.5 and 2.0 mV or beyond the 4 mV ramp, so the residual and DNL rows failed. The converter bench was not run with the swap.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - FINE and COARSE change within about 1 ns of the rising edge that the latches decide on. A logic that registered them on the rising edge of CLKD, behind its own clock tree, could take a word of two samples, and a slow ramp of 0.5 LSB a sample would never show it.
     - serious
     - The encoder and the calibration capture FINE and COARSE on the falling edge of CLKD. The converter bench measures, at every corner, how long before and after each falling edge the detector outputs are steady. The flow's SDC will take its input delays from the same figures at the slow and fast corners.
     - converter bench (capture_setup, capture_hold) at every corner; logic_flow once built
   * - 17
     - A crossing near either end of the range is fed from taps about 7.5 string segments from the inputs, so its string delay is several times that of a mid-scale crossing. A bandwidth bench at mid-scale alone hides the worst case.
     - serious
     - folder_ac runs at transitions 2, 34 and 62 and prints all three figures, so the lowest one is judged. The string and folder rebudget is open with the bandwidth row.
     - folder_ac (bandwidth) at ss_cold and ss_hot
   * - 18
     - Without mismatch every detector freezes at the same code, so swapped trim nibbles or a reversed bit order between the logic and the detectors would pass the converter bench, and a static bench with its own wiring would not see them.
     - serious
     - The sixteen detectors with their TRIM and FINE wiring are one subcircuit (``fine``), used by the analog top, the static bench and folder_ac. The static bench trims it through the RTL in d_cosim with mismatch on.
     - static bench (residual_offset, dnl) at every corner; fault_trim_bit once written
