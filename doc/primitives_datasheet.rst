Primitives datasheet
====================

Every row of the primitives' sign-off configuration at the three corners of
the specification (tt at 27 C, ss at -40 C and ff at 85 C, all at 0.9 V),
and every test cell's area and wiring capacitance after extraction. Sample
rows give the sigma of the fixed-seed mismatch samples named in the row;
nominal rows have no mismatch. The derivation of each limit is in the note of
its primitive: the pair offset note, the unit-capacitor array note and the
current mirror note.

The tables below were written by ``make datasheet`` from ``signoff run
signoff/primitives.toml`` on 2026-12-25, which ended SIGNOFF PASS.

.. include:: primitives_datasheet.inc
