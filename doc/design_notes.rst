Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs at tt unless an entry says otherwise.

Front end
---------

PMOS threshold in the reference loop
   The replica PMOS needs a source-gate voltage of about 1.1 V for 37 uA, so PS sits near 0.7 V. An nfet error amplifier pair at 0.625 V would starve its own tail, and a pfet pair has no headroom at 1.71 V. The error amplifier uses an nfet_01v8_lvt pair with a pfet mirror.

String sink current 1 % low
   The replica PMOS, the PMOS that copies its current to the NS diode, and the string PMOS sources had different drain voltages, so the sink current came out 1 % below the source current. Head resistors of about 18 kohm put the replica and copy drains near the string top (about 1.3 V).

String gain that follows the input
   Channel-length modulation in the string source and sink changes the string current by about 1 % as the input swings, which moves the end transitions by up to 0.34 LSB. Longer devices helped only a little. This is still open and sets most of the 0.39 LSB crossing error at tt.

Centring current offset in F1 and F2
   A plain nfet sink as the centring current had its drain at 1.44 V, against about 0.4 V on the stage tails, so it drew more than one tail and offset F1 and F2 by 0.37 LSB. The centring current is now a whole stage with both drains on one load, and the matching device on the other load is the same stage with its tail gate at VSS.

Common offset of every folder
   After a generator edit one half of each load kept its old length, which offset every folder by about 12 mV (1.1 LSB). S14 looked right throughout because it is (F3 - F0)/2 and the common offset cancels. The voltage across each load half is now printed in the DC bring-up, and the folder outputs themselves are checked, not only the ring taps.
