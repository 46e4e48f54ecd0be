Design review: cases that held for the plan
============================================

Cases from a second reading of the plan (architecture and specification) that held, each in short,
with what the design does about it and where it is shown. The first review's findings, DR1 to DR8,
are in the review table, doc/review.md, which also lists these cases.

1. Power order and VDD loss were held by no row
-----------------------------------------------

*Case.* With both rails up, EN high and the outputs on, VDD is switched off. Both pull-downs of the
EN level shifter lose their gate drive, and its latch keeps EN_HV high; only the VDD-present
detector can turn the outputs off. A detector too weak to override the latch would leave all four
outputs sinking current. The specification's main_off row measures EN low with VDD present, so it
would pass with this fault, and the sequence bench printed figures that no row held.

*Held for the plan:* yes. The limits have no sequence figure.

*What was done.* The detector gates the shifter's outputs (EN_HV = NOR(xb, detb), ENB_HV =
NAND(x, vok)) rather than fighting its latch. The project's own configuration, signoff/iref.toml,
holds the sequence bench at every corner and both rail ramps (1 us, 100 us) with five rows:

- ``seq_vdd_loss_off``: the four outputs' summed current after VDD falls with EN high, at most 10 nA;
- ``seq_vdd_late_off``: the same while VDDIO is up and VDD is still absent, at most 10 nA;
- ``seq_on_vdd_first``, ``seq_on_vdd_late``, ``seq_on_en_toggle``: each output ends within
  main_low's band (1.6 to 2.4 uA) after VDD comes up first, after VDD comes up late, and after EN
  is toggled in the middle of start-up.

*Shown by.* ``signoff sim signoff/iref.toml sequence --corner CORNER`` on the schematic, at each of
the three corners; the figures are in the README's table of results.
