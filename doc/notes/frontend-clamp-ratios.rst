Clamp ratios set by device width
================================

The first clamp set its floor and ceiling by device width (a 1.1/2 um floor source against 2/2 um
copies, a 2.9/4 um ceiling sink against a 2/4 um bias diode). A DC sweep of the schematic at tt
gave a floor of 0.64 and a ceiling of 1.50 of the rest current, since narrow devices have a higher
threshold than wide ones at equal length.

Every ratio in ``ddr_vi_pair`` is now a count of equal PMOS or 1/2 um NMOS units, with the kit's
mult for the larger devices. The PMOS unit was 2/1 um and is now 1/0.5 um (see
frontend-ring-bias-lag). The same sweep now gives 0.601 and 1.39 at tt, ss and ff, and
the current rises monotonically between them.

The limits are 0.6 and 1.39 rather than 0.55 and 1.45 because the ring is faster than
proportional at ff. With a 0.55 floor the schematic ``ccorange`` run at ff printed
fmin_ratio = 0.506, too close to the 0.5 alias limit. With 0.6 and 1.39 it prints 0.558 and 1.420.
