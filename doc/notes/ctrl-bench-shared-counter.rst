Testbench counter reused inside a scenario
==========================================

The first check that the second soft start gives no p kick stored the kick count in
``count_before``. The scenario below it stores the count of double changes in the same
variable, so the check compared the kick count with a count of doubles and failed although
no kick came. The soft start checks now keep their count in ``kicks_before``, and the
reversal check keeps its own in ``cleared_before``.
