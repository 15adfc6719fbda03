Top-plate parasitic of the first drawn array
============================================

Symptom
-------

The first drawn DAC array passed DRC and LVS, but its weights bench (signoff run of
signoff/sar_dac.toml, extracted, tt) read 1230 fF of top-plate capacitance besides the units on
each side, about 2.4 fF a unit against the 0.22 fF of the schematic's estimate, and C8 off the
rest of its side by 0.37 LSB (0.40 LSB at ff_hot, against a limit of 0.1 LSB).

Cause
-----

The unit cell was 8.12 x 6.56 um, with a grounded TopMetal1 line between every two rows and a
4.92 um gap between top-plate pads in every row, wide enough for a grounded line where the two
sides meet. The top-plate mesh ran 1.64 um from those lines over the whole array, and TopMetal1
is thick, so Magic's sidewall term (about 82 aF per um of run at that space) and the fill over
the grounded Metal5 frame made up most of the parasitic. The C8 error came from the Metal3 bus
tracks, which saw the top plate through the 0.3 um slots between each plate and its frame
where no Metal4 covered the slot (bn2 alone took 3.8 fF from topn).

Fix
---

The cell is now 3.5 x 5.2 um. Each row's top plate is one continuous TopMetal1 strip over its
own plates, so no grounded line runs beside it inside a quadrant, and the grounded lines stand
only in a street between the two sides (both directions) and in the channels where the rows
are joined. The plate is 4.9 um tall so that all ten bus tracks run under it, and a grounded
Metal4 sheet covers every slot between plates. The same bench then read 158 fF (topp) and
144 fF (topn) of parasitic and a C8 error of 0.021 LSB at tt and 0.024 LSB at ff_hot.
