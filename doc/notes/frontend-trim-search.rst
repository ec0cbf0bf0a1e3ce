Trim search in the vcopair deck
===============================

The first search moved trim_ref the wrong way when trim_out ran out of range: it took the REF
slope equal to the OUT slope, but more REF capacitance lowers f_REF and so raises f_OUT - f_REF.
In sample 1 of a four-sample run at tt the trimmed offset stayed at 5.0 mV. With the sign fixed the
same sample trims to 0.18 mV (trim_ref 7, trim_out 15).

Two ngspice facts shaped the deck. In a ``.control`` block ``>`` and ``<`` inside ``let`` are taken
as redirection, so the deck uses ``gt`` and ``lt``. A vector made by ``let`` after an analysis
lives in that analysis plot and is gone after the next ``tran``, so the deck keeps its search state
in the const plot and carries each run's frequencies across with ``set``.

Moving trim_out alone ran it to the end of its range in several samples, and the row trim_inside
asks for both codes to stay two steps inside. The search now splits the correction: it
estimates the total count of codes from the error at code 8 and its slope over four codes, then
moves trim_out and trim_ref apart from 8 by half each, and tries the neighbour on the far side.
The trim unit went from 2.1 to 2.55 um, a step of about 2.5 % of f0, and the stage that drives
the trimmed node from 3.5 to 5 times the other stages, so the taps stay about 0.19 of a period
apart. The worst sample of the run at tt then needed 10 codes and stayed two steps inside.

After the search the deck runs the found codes with VOUT at 0 V, at VIN and at 1.60 V. The first
version kept the 200 ns transient of the search for these runs, and at the floor the OUT ring
gave fewer than the 11 rising edges that the measure needs after 110 ns, so four samples had no
figure. These three runs now last 260 ns.

The search now lives in ``benches/measure/trim_search.ctl``, which the deck sources. Its test decks
in ``tests/measure/blocks/`` run it on an ideal ring pair whose frequencies follow the trim codes
and VOUT by a known law: the nearest code first and last, both ends of both ranges, and a ring
that stops, a trim that moves nothing, or a ring deaf to VOUT, each of which must stop ngspice with
an error.

On the drawn ring pair one mismatch sample rested near 110 MHz at tt, and the search runs,
which count ten cycles between 110 and 200 ns, found only ten rising edges, so the whole
``vcopair`` run had no figure (``signoff run signoff/demi_droop.toml`` on commit 25eafe4). The
search runs now last 250 ns and the runs with the found codes 340 ns, enough for rings down to
72 and 44 MHz. With them, ``signoff sim signoff/demi_droop.toml vcopair --corner tt`` on commit
1c03c46 gave a value for all 20 samples.
