Reference power of the drawn array
==================================

Symptom
-------

With the DAC array drawn and extracted, the power bench at tt read 1.43 uW from the reference
against 0.23 uW on the schematic with estimated wire loads (signoff sim, power at tt, ss_cold
and ff_hot all read 1.43 uW). The transistor power at tt rose to 4.59 uW (3.15 uW supply).

Cause
-----

Each row of unit cells carries all ten Metal3 bus tracks (bits 0 to 8 and vss) at 0.41 um
pitch under its bottom plates, so every bottom-plate net runs beside its neighbours along
every row of the array. Magic extracts 0.8 to 2.4 pF of wiring on each bottom-plate net,
mostly to the neighbouring track (0.58 to 0.94 pF between neighbours), against 6.7 fF to
1.7 pF of MIM on the same nets. The reference recharges that wiring whenever a capacitor
switches and at the end of every conversion, about 14 pC a conversion at 1 V.

Fix
---

None yet. The weights are unaffected, since the bottom plates are driven and settle within
the half clock before each decision (msb_weight row 0.02 LSB, dc_codes and sine rows met), and
the transistor power of 4.59 uW at tt leaves 3.4 uW of the specification's 8 uW for the logic,
whose budget is 2.0 uW. A layout that runs only the tracks a row needs, or spaces them wider,
would return most of the 1.2 uW.
