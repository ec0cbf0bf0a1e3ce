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
