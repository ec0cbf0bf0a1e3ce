# Test macro

Text above the results.

An old table line.
<!-- end of results -->

Text below the results.
