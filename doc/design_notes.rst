Design notes
============

Each entry is a failure met while the first cut was designed, with its cause and its fix.
All runs named here are schematic runs at the typical corner (tt, 1.8 V, 27 C) unless
another corner is given.

RWL rose after WL in a normal read
----------------------------------

The first RWL driver was a NOR of the row select and REN_B, with series pull-ups. In the macro
bench RWL0 crossed half VDD 85 ps to 140 ps after WL0, so for a moment the cell read at its 6T
ratio. The RWL driver is now an inverter whose pull-up is sourced from a read-enable rail
(REN, high only in a normal read), with a second pull-down on REN_B. The WL driver is a NOR of
the row select and a copy of it two inverters later, so WL rises after RWL by about two gate
delays and still falls first, straight from the row select.

RWL rose in a stress read
-------------------------

TM_STRESS was first decoded without a register. The bench changes it at the falling edge
before the next access, while the row of the current access is still open, so REN came back
and RWL15 rose to 1.09 V at the end of a stress read. TM_STRESS now has an input register
like A, D, CEN and WEN.

RWL glitched in a write after a read
------------------------------------

In a write straight after a read of the same row, RWL0 rose above 10% of VDD while WL0 was
high. The REN rail, charged in the read, was discharged through a 0.84 um pull-down only, and
the selected row's RWL pull-up shared its charge before it was empty. The rail driver's
pull-down was widened to 4 um, which cleared the case at tt. At sf, 1.4 V, 0 C (slow NMOS,
fast PMOS) RWL0 still rose to 0.26 V in that write. REN_B now comes from the decode NAND3
through two inverters, the rail driver's pull-down is 8 um, and the REN_B pull-down of each
RWL driver is 1.26 um. That device switches only between accesses, so it does not move the
falling edge of RWL.

PMOS leakage at 0.15 um
-----------------------

At ff, 85 C, a 0.15 um pfet of the kit leaks up to 45 nA per um in the sense amplifier's
state runs, against about 1 nA per um at 0.18 um. Every PMOS of the sense amplifier is
0.18 um long or longer. The word-line drivers and control still use 0.15 um PMOS devices.
The macro bench gives 45 nA a bit at ff against the 1 nA of the hold leakage stretch row,
and the share of each device in it has not been measured yet.
