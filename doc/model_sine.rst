Model against the transistor sine
=================================

This file is written by benches/model_sine.py (make model-sine) from the runs of the benches and cells of
commit ce249f1, each in build/model-sine/sine-CORNER and build/model-sine/model-CORNER.
Each row holds the SNDR of the sine bench's 128-sample record (13 cycles at 100 MS/s, 31.5 LSB peak, whole
converter on transistors, extracted core) and the nominal model's SNDR for the same input, with the model's
parameters from the model bench at the same corner.
The model leaves out noise, jitter and mismatch here, since the transistor run has none.
The limit is 1.5 dB either way.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, dB
     - Model, dB
     - Difference, dB
     - Result
   * - tt
     - 37.44
     - 37.09
     - -0.35
     - within
   * - ss_cold
     - 37.68
     - 37.35
     - -0.33
     - within
   * - ss_hot
     - 37.08
     - 37.09
     - +0.02
     - within
   * - ff_hot
     - 37.51
     - 37.21
     - -0.29
     - within
