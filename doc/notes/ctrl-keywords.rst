Controller names that are SystemVerilog keywords
================================================

The first RTL named the soft start flag ``soft`` and a bench variable ``before``.
Both are SystemVerilog keywords (soft constraints and ``solve ... before``), so Verilator
and Icarus stopped with syntax errors. They were renamed ``soft_start`` and
``last_index``. Avoid ``table``, ``soft``, ``before``, ``randc`` and the other constraint
keywords as names when you extend the controller.
