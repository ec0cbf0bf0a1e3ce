Control variables lost between runs
===================================

The first ``dff`` bench kept the bisection bracket and the worst resolve time in
vectors made by ``let``. Each ``tran`` opens a new plot, and the vectors of the
previous plot are no longer found, so every run after the first failed with
"no such variable". The bench now keeps these scalars in shell variables (``set``)
and reads them back with ``$name``. Note also that ``max`` is not an operator in
ngspice's ``let``: ``a max b`` returned a meaningless number without an error, so the
bench picks the larger value with its own ``larger`` function.
