Testbench pd with no rising edge
================================

The first testbench declared ``pd`` with an initial value of 1. Icarus applies a
declaration initialiser before any process waits on it, so no ``posedge pd`` reached
the asynchronous reset, every register stayed unknown and every enable check failed.
The testbench now starts ``pd`` at 0 and raises it in the wake step. The reset test in
``tests/ctrl/ddr_ctrl_reset_tb.sv`` raises ``pd`` the same way, after time 0.
