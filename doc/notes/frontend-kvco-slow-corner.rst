KVCO short at the slow corner
=============================

With a 4/2 um lvt converter and 15 kohm of degeneration, ``signoff sim signoff/demi_droop.toml
ccorange --corner ss`` on the schematic printed kvco_mhz_per_v = 222 with f0 at 97 MHz, below the
250 MHz/V that the loop needs. The converter current fell to 0.78 of its tt value at ss, -40 C,
and the ring is slower than proportional there.

A long, strongly inverted lvt device (3/4 um) with only 3.7 kohm of degeneration gives a higher
Gm/I (about 4.8 /V at tt and 5.9 /V at ss, against 3.8 and 4.7) and a flatter current
(0.85 of tt at ss, 1.14 at ff). The same run then printed 302 MHz/V at ss, 371 at tt and 425 at ff.

The crossing of slow process with 85 C at 1.62 V (``--corner ss --at temp=85``) still printed only
251.5 MHz/V, because Gm/I falls to 4.4 /V when hot and the ring is slower than proportional there.
The starve devices were widened by 10 %, which moves f0 at tt from 150 to 168 MHz. That crossing
now prints 273.5 MHz/V, and f0 stays at or below 222 MHz at every crossing that was run.
